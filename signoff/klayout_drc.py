"""The kit's KLayout DRC deck on a GDS file; zero items to pass.

The installed deck ships with FEOL = false (front-end rules off). We run a
run-time copy with the front-end rules switched on and one thread, so the
implant, diffusion and poly rules are checked too; nothing is waived.

    python3 -m signoff.klayout_drc FILE.gds OUTDIR
"""
import sys
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from common.kit import klayout_deck, main_guard
from common.run import run


def deck_copy(folder: Path) -> Path:
    text = klayout_deck().read_text()
    for old, new in (("FEOL    = false", "FEOL    = true"), ("threads(4)", "threads(1)")):
        if old not in text:
            raise RuntimeError(f"kit deck changed: '{old}' not found in {klayout_deck()}")
        text = text.replace(old, new)
    deck = folder / "sky130A_feol.lydrc"
    deck.write_text(text)
    return deck


def klayout_drc(gds, outdir):
    """Return a list of 'rule in cell' strings, one per violation."""
    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    gds = Path(gds).resolve()
    report = outdir / (gds.stem + ".lyrdb")
    run(["klayout", "-b", "-r", str(deck_copy(outdir)), "-rd", f"input={gds}",
         "-rd", f"report={report}"], outdir, gds.stem + "_klayout.log")
    root = ET.parse(report).getroot()
    return [f"{i.findtext('category').strip(chr(39))} in {i.findtext('cell')}"
            for i in root.iter("item")]


@main_guard
def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    errs = klayout_drc(*argv)
    print(f"{argv[0]}: {len(errs)} KLayout DRC items")
    for rule, n in Counter(errs).most_common(20):
        print(f"    {n} x {rule}")
    return 1 if errs else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
