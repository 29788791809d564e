"""Netlists with the tap script's sizes written in as numbers, for LVS, which reads no .param."""

import argparse
import re
import sys
from pathlib import Path


def read_params(path):
    text = Path(path).read_text()
    return {name: value for line in text.splitlines() if line.startswith(".param")
            for name, value in re.findall(r"(\w+)=(\S+)", line)}


def substitute(text, params):
    """Every size given by a parameter name becomes its number; .include lines go, as the files are joined."""
    def number(match):
        name = match.group(2)
        if name not in params:
            raise KeyError(f"size {match.group(0)} names no parameter of the tap script")
        return match.group(1) + params[name]

    lines = [line for line in text.splitlines() if not line.lower().startswith(".include")]
    sized = [re.sub(r"(\b[wl]=)([a-z_]\w*)", number, line) if not line.startswith("*") else line for line in lines]
    return "\n".join(sized) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="build/taps.spice")
    parser.add_argument("--out", required=True)
    parser.add_argument("netlists", nargs="+")
    args = parser.parse_args(argv)
    params = read_params(args.params)
    try:
        text = "".join(substitute(Path(path).read_text(), params) for path in args.netlists)
    except KeyError as error:
        sys.exit(f"sizes: {error.args[0]}")
    Path(args.out).write_text(text)


if __name__ == "__main__":
    main()
