"""VGA stage"""
