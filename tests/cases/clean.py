# Arrays as a block places them, which every rule must pass

from .arrays import FILL, INV, NAND, TAP, expect, mirrored


def clean_counts(bands):
    # every row holds a tap, so each band has one VPW net and the whole array one VNW net
    return {"tie": {"pwells": bands, "nwells": 1}, "ring": {"pwells": bands}, "leak": {"nets": bands + 1}}


def two_rows(cells):
    array = cells.array([
        [INV, TAP, NAND],
        [mirrored(NAND), INV, mirrored(TAP)],
    ])
    return expect(array, findings={"tie": 0, "ring": 0, "leak": 0}, counts=clean_counts(1))


def four_rows(cells):
    array = cells.array([
        [TAP, INV, INV, mirrored(NAND), FILL, NAND],
        [NAND, NAND, TAP],
        [mirrored(INV), FILL, FILL, TAP, mirrored(INV), NAND, INV],
        [INV, mirrored(TAP), mirrored(NAND)],
    ])
    return expect(array, findings={"tie": 0, "ring": 0, "leak": 0}, counts=clean_counts(2))


def six_rows(cells):
    array = cells.array([
        [TAP, TAP, INV],
        [mirrored(INV), NAND, TAP, FILL, INV],
        [NAND, mirrored(NAND), TAP],
        [TAP, FILL, mirrored(INV)],
        [INV, INV, INV, TAP, NAND, NAND],
        [mirrored(TAP), mirrored(INV)],
    ])
    return expect(array, findings={"tie": 0, "ring": 0, "leak": 0}, counts=clean_counts(3))


CASES = [two_rows, four_rows, six_rows]
