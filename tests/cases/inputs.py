# GDS files the driver cannot judge

import klayout.db as db

from skbias.check import RULES

from .arrays import Case


def empty_top_cell(cells):
    layout = db.Layout()
    return Case(layout, layout.create_cell("case"), cannot_run=tuple(RULES))


def no_cell(cells):
    return Case(db.Layout(), None, refused="holds no cell")


CASES = [empty_top_cell, no_cell]
