"""Rows that read the same from both ends"""

import math


def spread(counts, total):
    """Places 0 .. total-1 of one half row, shared among groups so that each group is spread evenly over it.

    Groups are placed from the fewest units up, each at its evenly spaced places
    or the free place nearest them; the largest group takes what is left. Two
    places of different groups are then swapped while a swap lowers the greatest
    distance of a unit from its evenly spaced place (then the sum of squares).
    """
    half = [None] * total
    order = sorted((count, group) for group, count in enumerate(counts) if count)
    for count, group in order[:-1]:
        for index in range(count):
            wanted = math.floor((index + 0.5) * total / count)
            free = sorted((place for place in range(total) if half[place] is None),
                          key=lambda place: (abs(place - wanted), place))
            half[free[0]] = group
    if order:
        largest = order[-1][1]
        half = [largest if slot is None else slot for slot in half]
    return even_out(half)


def distances(half):
    """(greatest, sum of squares) of the distance of each unit from its group's evenly spaced place."""
    greatest, squares = 0.0, 0.0
    for group in set(half):
        places = [index for index, value in enumerate(half) if value == group]
        for number, place in enumerate(places):
            distance = abs(place - (number + 0.5) * len(half) / len(places))
            greatest, squares = max(greatest, distance), squares + distance * distance
    return round(greatest, 9), round(squares, 9)


def even_out(half):
    """Swap places of different groups, the best swap first, while one lowers distances()."""
    half, best = list(half), distances(half)
    while True:
        found = None
        for first in range(len(half)):
            for second in range(first + 1, len(half)):
                if half[first] == half[second]:
                    continue
                half[first], half[second] = half[second], half[first]
                score = distances(half)
                if score < best and (found is None or score < found[0]):
                    found = (score, first, second)
                half[first], half[second] = half[second], half[first]
        if found is None:
            return half
        best, first, second = found
        half[first], half[second] = half[second], half[first]


def symmetric(counts):
    """A row of group numbers that reads the same from both ends, and the odd groups left over.

    Every group puts half its units in each half of the row. The first group of an
    odd count takes the centre; the other odd groups keep one unit each, which the
    caller must place in some other way.
    """
    odd = [group for group, count in enumerate(counts) if count % 2]
    half = spread([count // 2 for count in counts], sum(count // 2 for count in counts))
    return half + odd[:1] + half[::-1], odd[1:]
