"""Common-centroid map of the unit array."""

import math
import sys

SIZE = 16
BITS = 8
DUMMY = -1


def dither(size):
    matrix = [[0]]
    while len(matrix) < size:
        half = len(matrix)
        grown = [[0] * (2 * half) for _ in range(2 * half)]
        for row in range(half):
            for col in range(half):
                value = 4 * matrix[row][col]
                grown[row][col] = value
                grown[row][col + half] = value + 2
                grown[row + half][col] = value + 3
                grown[row + half][col + half] = value + 1
        matrix = grown
    return matrix


def array_map():
    """Bit number of every grid position, row by row (dummy = -1)."""
    half = SIZE // 2
    order = dither(half)
    grid = [[None] * SIZE for _ in range(SIZE)]

    # centre quad holds bit 0, bit 1 and the dummy
    grid[half - 1][half - 1] = 0
    grid[half][half] = DUMMY
    grid[half - 1][half] = 1
    grid[half][half - 1] = 1

    # mirror every other quadrant cell into a quad of one bit
    # Rank r of the ordered-dither matrix goes to bit floor(log2 r) + 2, so each bit
    # takes a whole octave of ranks and lands on a regular, interleaved lattice.
    for step_row in range(half):
        for step_col in range(half):
            rank = order[step_row][step_col]
            if rank == 0:
                continue
            bit = int(math.log2(rank)) + 2
            for row in (half - 1 - step_row, half + step_row):
                for col in (half - 1 - step_col, half + step_col):
                    grid[row][col] = bit
    return grid


def check(grid):
    """Unit count and centroid offset (in pitches) of every bit."""
    centre = (SIZE - 1) / 2
    report = {}
    for bit in range(BITS):
        cells = [(row, col) for row in range(SIZE) for col in range(SIZE) if grid[row][col] == bit]
        row_mean = sum(row for row, _ in cells) / len(cells)
        col_mean = sum(col for _, col in cells) / len(cells)
        report[bit] = (len(cells), math.hypot(row_mean - centre, col_mean - centre))
    return report


def main():
    grid = array_map()

    # print the map
    print("thresh_array map, bit number per unit, d = dummy, row 0 on top")
    print("      " + " ".join(f"{col:2d}" for col in range(SIZE)))
    for row in range(SIZE):
        cells = " ".join(" d" if bit == DUMMY else f"{bit:2d}" for bit in grid[row])
        print(f"r{row:02d}   {cells}")

    # check counts and centroids
    print("bit  units  centroid offset (pitches)")
    failed = False
    report = check(grid)
    for bit, (count, offset) in report.items():
        print(f"{bit:3d}  {count:5d}  {offset:.3f}")
        if count != 2 ** bit:
            print(f"FAIL bit {bit} has {count} units, wants {2 ** bit}")
            failed = True
    dummies = sum(row.count(DUMMY) for row in grid)
    if dummies != 1:
        print(f"FAIL {dummies} dummies")
        failed = True

    # A single unit cannot sit on the centre of an even grid, so bit 0 is held to half a diagonal pitch.
    worst = max(offset for bit, (_, offset) in report.items() if bit > 0)
    print(f"worst centroid offset, bits 1 to 7: {worst:.3f} pitches")
    print(f"bit 0 centroid offset: {report[0][1]:.3f} pitches")
    if worst > 1e-9 or report[0][1] > math.sqrt(0.5) + 1e-9:
        print("FAIL centroid off centre")
        failed = True
    print("array map FAIL" if failed else "array map PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
