"""Rows of a CSV file whose header must be exactly the columns given."""

import csv
import sys


def read_rows(path, columns):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != columns:
            sys.exit(f"{path}: expected the columns {','.join(columns)}, found {reader.fieldnames}")
        return list(reader)
