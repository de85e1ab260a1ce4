"""Own layout checks"""
