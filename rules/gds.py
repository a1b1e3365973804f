# Options and GDS input shared by the layout rules

import argparse
import os
import re

import klayout.db as db

HEADER = b"\x00\x06\x00\x02"


class InputError(Exception):
    pass


class Arguments(argparse.ArgumentParser):
    def error(self, message):
        raise InputError(message)


# Without add_help a --help is bad input like any other word, so exit 0
# keeps meaning a pass.
def options(argv):
    parser = Arguments(add_help=False)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--set", action="append", default=[], dest="pairs", metavar="KEY=VALUE")
    return parser.parse_args(argv)


def settings(pairs, keys):
    values = {}
    for pair in pairs:
        key, equals, value = pair.partition("=")
        if not equals:
            raise InputError(f'--set "{pair}" is not KEY=VALUE')
        if key not in keys:
            raise InputError(f'unknown key "{key}" in --set: known keys are {", ".join(keys)}')
        if key in values:
            raise InputError(f"--set {key} is given twice")
        values[key] = value
    missing = [key for key in keys if key not in values]
    if missing:
        raise InputError(f"no --set for {', '.join(missing)}")
    return values


def layer(text, key):
    match = re.fullmatch(r"([0-9]+)/([0-9]+)", text)
    if not match:
        raise InputError(f'--set {key}: "{text}" is not a layer L/D')
    return int(match.group(1)), int(match.group(2))


def read(path, cell_name):
    if not os.path.isfile(path):
        raise InputError(f"GDS {path} does not exist")
    with open(path, "rb") as stream:
        if stream.read(4) != HEADER:
            raise InputError(f"{path} is not a GDS file")

    # KLayout repeats the path and its own call after the reason, so both
    # are cut off to keep the message on one line.
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        lines = str(error).splitlines()
        reason = lines[0].split(" in Layout.read")[0] if lines else ""
        reason = re.sub(r",? in file: .*$", "", reason) or "unknown reader error"
        raise InputError(f"cannot read GDS {path}: {reason}")

    cell = layout.cell(cell_name)
    if cell is None:
        raise InputError(f'no cell "{cell_name}" in {path}')
    return layout, cell
