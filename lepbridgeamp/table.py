import pathlib
import sys


def main(folders):
    header = None
    rows = []
    for folder in folders:
        table = pathlib.Path(folder) / "spec" / "table.md"
        if not table.is_file():
            print(f"table: {table} is missing", file=sys.stderr)
            return 1
        lines = table.read_text().splitlines()
        header = header or lines[:2]
        rows += [line for line in lines[2:] if line.startswith("|")]
    print("\n".join(header + rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
