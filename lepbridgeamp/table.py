import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIGURATION = ROOT / "signoff" / "lepbridgeamp.toml"


class TableError(Exception):
    pass


def row_names(configuration=CONFIGURATION):
    """Each row's name by its about text, from a configuration and the files it includes."""
    names = {}
    pending = [pathlib.Path(configuration)]
    while pending:
        path = pending.pop()
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: {error}") from None
        included = data.get("include", [])
        pending += [ROOT / name for name in ([included] if isinstance(included, str) else included)]
        for spec in data.get("spec", []):
            names[spec["about"]] = spec["name"]
    return names


def named_rows(lines, names):
    """Table lines with the about text in the first column replaced by the row's name.

    An about text may itself hold a bar, so the longest one that starts the line is taken.
    """
    rows = []
    for line in lines:
        matches = [about for about in names if line.startswith(f"| {about} | ")]
        if not matches:
            raise TableError(f"no row of the configuration is about the first column of {line!r}")
        about = max(matches, key=len)
        rows.append(f"| {names[about]} | " + line[len(f"| {about} | "):])
    return rows


def main(folders, configuration=CONFIGURATION):
    header = None
    rows = []
    try:
        names = row_names(configuration)
        for folder in folders:
            table = pathlib.Path(folder) / "spec" / "table.md"
            if not table.is_file():
                raise TableError(f"{table} is missing")
            lines = table.read_text().splitlines()
            header = header or lines[:2]
            rows += named_rows([line for line in lines[2:] if line.startswith("|")], names)
    except TableError as error:
        print(f"table: {error}", file=sys.stderr)
        return 1
    if header is None:
        print("table: no bench folders given", file=sys.stderr)
        return 1
    print("\n".join(header + rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
