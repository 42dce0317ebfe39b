import argparse
import json
import os
import sys
from pathlib import Path

import klayout.db as kdb

from anstil.matching import MatchingError, merged_region, read_layout

# KIT
RULES_FILE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
METALS = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}  # Metal1 to Metal5, drawing
KINDS = ("e", "f")  # space beside wide metal, and beside very wide metal


class SpaceError(Exception):
    pass


def rules(pdk_root=None):
    """Each rule as {name: (space, width, run)} in um, from the kit's rule table."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise SpaceError("PDK_ROOT is not set, so the kit's rule table cannot be found")
    path = Path(root) / RULES_FILE
    if not path.is_file():
        raise SpaceError(f"no rule table at {path}")
    try:
        table = json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError) as error:
        raise SpaceError(f"cannot read the rule table {path}: {error!r}") from error
    found = {}
    for level in METALS:
        for kind in KINDS:
            key = f"M1_{kind}" if level == 1 else f"Mn_{kind}"
            try:
                found[f"M{level}.{kind}"] = tuple(float(table[key + end]) for end in ("", "_w", "_cr"))
            except (KeyError, TypeError, ValueError) as error:
                raise SpaceError(f"the rule table {path} has no usable {key}: {error!r}") from error
    return found


def pairs(region, space, width, run, dbu):
    """Pairs of edges closer than space along more than run, where at least one side is wider than width.

    The kit's deck checks the metal against its own wide part with shielding on, so a pair of two wide shapes is
    shielded by their own edges and never reported. Here the same separation runs without shielding."""
    def to_dbu(value):
        return int(round(value / dbu))

    half = to_dbu(width / 2)
    wide = region.sized(-half).sized(half)
    found = region.separation_check(
        wide, to_dbu(space), metrics=kdb.Metrics.Projection, min_projection=to_dbu(run) + 1, shielded=False
    )
    # Where both shapes are wide, each pair is found from both sides.
    unique = {}
    for pair in found.each():
        box = pair.bbox()
        unique.setdefault((box.left, box.bottom, box.right, box.top), pair)
    return [
        {
            "space": pair.distance() * dbu,
            "run": min(pair.first.length(), pair.second.length()) * dbu,
            "x": pair.bbox().center().x * dbu,
            "y": pair.bbox().center().y * dbu,
        }
        for _, pair in sorted(unique.items())
    ]


def check(path, table):
    """Every pair under each rule in the GDS at path, as a list of dicts naming the rule and its space."""
    try:
        layout, top = read_layout(path)
    except MatchingError as error:
        raise SpaceError(str(error)) from None
    regions = {level: merged_region(layout, top, layer) for level, layer in METALS.items()}
    if all(region.is_empty() for region in regions.values()):
        raise SpaceError(f"{path} has no shape on Metal1 to Metal5")
    found = []
    for name, (space, width, run) in table.items():
        level = int(name[1])
        for pair in pairs(regions[level], space, width, run, layout.dbu):
            found.append(dict(pair, rule=name, least=space))
    return top.name, found


def plural(count, word):
    return f"{count} {word}{'s' * (count != 1)}"


def describe(cell, found, table):
    if not found:
        return [f"{cell}: no pair under {', '.join(table)}"]
    least = min(pair["space"] for pair in found)
    lines = [f"{cell}: {plural(len(found), 'pair')}, the closest {least:.3f} um"]
    for pair in found:
        lines.append(
            f"  {pair['rule']} {pair['space']:.3f} um over {pair['run']:.3f} um at ({pair['x']:.3f}, {pair['y']:.3f}),"
            f" needs {pair['least']:.2f} um"
        )
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="space beside wide metal (Mn.e and Mn.f) in drawn cells")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--report", help="also write the report to this file")
    args = parser.parse_args(argv)
    try:
        table = rules()
        results = [check(path, table) for path in args.gds]
    except SpaceError as error:
        sys.exit(f"wide_space: {error}")
    lines = ["wide_space: the kit's Mn.e and Mn.f, by projection, with no shielding"]
    for cell, found in results:
        lines += describe(cell, found, table)
    failed = [cell for cell, found in results if found]
    count = sum(len(found) for _, found in results)
    verdict = f"WIDE SPACE FAIL: {plural(count, 'pair')} in {', '.join(failed)}" if failed else "WIDE SPACE PASS"
    lines.append(f"{verdict} ({plural(len(results), 'cell')} read)")
    text = "\n".join(lines)
    print(text)
    if args.report:
        Path(args.report).write_text(text + "\n")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
