"""Command line of a bench"""

import argparse
import dataclasses
import os
import pathlib
import sys

from ..ngspice import OutputError, RunError

SIGNOFF_NAMES = ("SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


@dataclasses.dataclass(frozen=True)
class Bench:
    """What a bench's command needs of its module: its name, analyses, point type and runner."""

    name: str
    analyses: tuple[str, ...]
    analyses_help: str
    supply: float
    make_run: object
    run_bench: object
    own_models: object


def signoff_models() -> list[str]:
    return [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]


def print_figures(result):
    for field in dataclasses.fields(result):
        value = getattr(result, field.name)
        if value is not None:
            print(f"{field.name} = {value:.6g}", flush=True)


def analyses_of(text: str, choices) -> tuple[str, ...]:
    chosen = tuple(word for word in text.split(",") if word)
    unknown = [word for word in chosen if word not in choices]
    if unknown or not chosen:
        raise argparse.ArgumentTypeError(f"analyses: expected some of {', '.join(choices)}, got {text!r}")
    return chosen


def signoff_bench(bench: Bench, analyses) -> int:
    missing = [name for name in SIGNOFF_NAMES if not os.environ.get(name)]
    if missing:
        print(f"{bench.name} bench: {', '.join(missing)} not set; --signoff runs under signoff", file=sys.stderr)
        return 1
    try:
        run = bench.make_run(os.environ["SIGNOFF_PROCESS"], int(float(os.environ["SIGNOFF_TEMP"])),
                             float(os.environ["SIGNOFF_VDD"]))
        result = bench.run_bench(run, pathlib.Path(os.environ["SIGNOFF_DIR"]), signoff_models(), analyses)
    except (RunError, OutputError, ValueError) as error:
        print(f"{bench.name} bench: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


def main(bench: Bench, argv=None) -> int:
    parser = argparse.ArgumentParser(prog=f"python3 -m segdblin.benches.{bench.name}")
    parser.add_argument("--signoff", action="store_true", help="run under signoff, on the netlists it gives")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=int, default=27)
    parser.add_argument("--vdd", type=float, default=bench.supply)
    parser.add_argument("--out", default=f"build/bench/{bench.name}", type=pathlib.Path)
    parser.add_argument("--analyses", default=",".join(bench.analyses),
                        type=lambda text: analyses_of(text, bench.analyses), help=bench.analyses_help)
    arguments = parser.parse_args(argv)
    if arguments.signoff:
        return signoff_bench(bench, arguments.analyses)

    # run on the library's own netlists
    run = bench.make_run(arguments.corner, arguments.temp, arguments.vdd)
    try:
        result = bench.run_bench(run, arguments.out, bench.own_models(run), arguments.analyses)
    except (RunError, OutputError, ValueError) as error:
        print(f"{bench.name} bench: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0
