import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from datasheet import DatasheetError, printed_figures  # noqa: E402

CORNERS = ("tt", "ss_1v62_m40", "ff_1v98_125")
AGREEMENT = ("transistor_vout_v", "model_vout_v", "vout_error_mv")


def figures_by_corner(spec_dir, bench, corners):
    found = {}
    for corner in corners:
        path = os.path.join(spec_dir, bench, corner, "command.log")
        found[corner] = printed_figures(path)
        if not found[corner]:
            raise DatasheetError(f"{path} prints no figures")
    return found


def table(model, agreement, corners):
    """Model figures by corner, then the agreement bench's transistor run at 100 uA."""
    names = list(model[corners[0]])
    for corner in corners:
        if list(model[corner]) != names:
            raise DatasheetError(f"the model prints other figures at {corner} than at {corners[0]}")
        missing = [name for name in AGREEMENT if name not in agreement[corner]]
        if missing:
            raise DatasheetError(f"the agreement run at {corner} lacks {', '.join(missing)}")
    width = max(len(name) for name in names + list(AGREEMENT)) + 2
    lines = ["".ljust(width) + "".join(corner.rjust(14) for corner in corners), "MODEL"]
    lines += [name.ljust(width) + "".join(f"{model[c][name]:14.6g}" for c in corners) for name in names]
    lines.append("TRANSISTORS AT 100 uA, AGREEMENT BENCH")
    lines += [name.ljust(width) + "".join(f"{agreement[c][name]:14.6g}" for c in corners) for name in AGREEMENT]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="The model's figures beside the transistors' at each corner")
    parser.add_argument("model", help="spec folder of a signoff sim of the model bench")
    parser.add_argument("agreement", help="spec folder of a signoff sim of the agreement bench")
    args = parser.parse_args(argv)
    try:
        model = figures_by_corner(args.model, "model", CORNERS)
        agreement = figures_by_corner(args.agreement, "agreement", CORNERS)
        print(table(model, agreement, CORNERS))
    except DatasheetError as error:
        print(f"model_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
