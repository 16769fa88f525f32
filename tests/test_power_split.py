# ==============================================================================
# test_power_split.py  power split deck against the stage's netlist
# ==============================================================================
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def devices(path, subckt=None, nets=None):
    """Instance lines by name, continuation lines joined, nets renamed."""
    text = re.sub(r"\n\+", " ", (ROOT / path).read_text())
    if subckt:
        text = re.search(rf"(?ms)^\.subckt {subckt}\b.*?$(.*?)^\.ends", text)[1]
    found = {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0][0].lower() not in "xcrm" or words[0].lower() in ("xdut", "xstage", "xframe"):
            continue
        found[words[0].lower()] = [(nets or {}).get(word, word) for word in words[1:]]
    return found


def test_blocks_match_the_stage():
    supplies = {name: "vdd" for name in ("vdd_opamp", "vdd_bias", "vdd_clock", "vdd_core", "vdd_pullup",
                                         "vdd_control")} | {"0": "vss"}
    deck = devices("bench/power_split.sp", nets=supplies)
    stage = devices("spice/stage.spice", "stage_frame")
    stage["xcore"] = devices("spice/stage.spice", "stage")["xcore"]
    top = devices("spice/renewsampler.spice", "renewsampler")
    for name, words in (stage | top).items():
        assert deck.get(name) == words, name


def test_every_block_has_its_own_supply():
    text = (ROOT / "bench/power_split.sp").read_text()
    for supply in ("vdd_opamp", "vdd_bias", "vdd_clock", "vdd_core", "vdd_pullup", "vdd_control"):
        assert re.search(rf"(?m)^vm\w+\s+vdd\s+{supply}\s+0\s*$", text), supply
