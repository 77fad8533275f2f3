"""Imzed command line."""

import argparse
import sys


def main(argv=None):
    parser = argparse.ArgumentParser(prog="imzed")
    commands = parser.add_subparsers(dest="command", required=True)

    characterise = commands.add_parser("characterise", help="measure cells and write Liberty")
    characterise.add_argument("--kit", required=True)
    characterise.add_argument("--corner", action="append", required=True)
    characterise.add_argument("--cell", action="append", help="short or full cell name (default: the configuration's)")
    characterise.add_argument("--jobs", type=int)
    characterise.add_argument("--out", default="build")

    check = commands.add_parser("check", help="own checks: unseen points and three-state capacitance")
    check.add_argument("--kit", required=True)
    check.add_argument("--corner", action="append", required=True)
    check.add_argument("--cell", action="append")
    check.add_argument("--only", choices=("unseen", "capacitance"), help="run one of the two checks")
    check.add_argument("--jobs", type=int)
    check.add_argument("--out", default="build")

    grid = commands.add_parser("grid", help="write the committed index grids")
    grid.add_argument("--kit", required=True)
    grid.add_argument("--corner", action="append", required=True)
    grid.add_argument("--cell", action="append")
    grid.add_argument("--jobs", type=int)
    grid.add_argument("--out", default="build")

    refine = commands.add_parser("refine", help="add midpoints to the committed grids where tables miss")
    refine.add_argument("--kit", required=True)
    refine.add_argument("--corner", action="append", required=True)
    refine.add_argument("--cell", action="append")
    refine.add_argument("--jobs", type=int)
    refine.add_argument("--out", default="build")

    study = commands.add_parser("study", help="compare disable conventions at the kit's grid points")
    study.add_argument("--kit", required=True)
    study.add_argument("--corner", action="append", required=True)
    study.add_argument("--cell", action="append")
    study.add_argument("--jobs", type=int)
    study.add_argument("--out", default="build")

    arguments = parser.parse_args(argv)
    if arguments.command == "characterise":
        from imzed.flow import characterise_command
        return characterise_command(arguments)
    if arguments.command == "grid":
        from imzed.grid import grid_command
        return grid_command(arguments)
    if arguments.command == "refine":
        from imzed.refine import refine_command
        return refine_command(arguments)
    if arguments.command == "study":
        from imzed.study import study_command
        return study_command(arguments)
    if arguments.command == "check":
        from imzed.flow import check_command
        return check_command(arguments)
    return 2


if __name__ == "__main__":
    sys.exit(main())
