import argparse
import pathlib
import sys

from pa.config import listed


def rows(table_path):
    lines = pathlib.Path(table_path).read_text().splitlines()
    body = [line for line in lines if line.startswith("|")]
    if len(body) < 3:
        raise ValueError(f"{table_path} holds no result row")
    return body[0], body[2:]


def source_line(config):
    """Which blocks the runs simulate from a layout's extraction and which from a schematic."""
    drawn = [cell["name"] for cell in listed(config, "cell") if cell.get("layout") or cell.get("extracted")]
    if not drawn:
        return "Every block from its schematic"
    return f"{', '.join(drawn)} from its extracted layout, every other block from its schematic"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", required=True)
    parser.add_argument("tables", nargs="+")
    args = parser.parse_args()

    header = None
    merged = []
    for path in args.tables:
        head, body = rows(path)
        if header is None:
            header = head
        elif head != header:
            raise ValueError(f"{path} has another table layout")
        merged += body
    print(f"Typical corner, one run per bench (build/signoff/pa.sim.BENCH). {source_line(args.config)}.")
    print()
    print(header)
    print("|" + "---|" * (header.count("|") - 1))
    for line in merged:
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"results: {error}")
