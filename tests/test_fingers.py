# ------------------------------------------------------------------
# test_fingers.py  single-finger instances against nf in the kit
# ------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from icefloe import spice

DECK = Path(__file__).parent / "cases" / "fingers" / "fingers.sp"
CURRENT = re.compile(r"^i\((v\w+)\)\s*=\s*(\S+)", re.M)


@pytest.fixture(scope="module")
def currents(tmp_path_factory):
    text = DECK.read_text()
    title, body = text.split("\n", 1)
    deck = f"{title}\n.lib {spice.kit_library()} tt\n{body}"
    output = spice.run(deck, tmp_path_factory.mktemp("fingers"), "fingers.sp", timeout=120)
    found = {name: abs(float(value)) for name, value in CURRENT.findall(output)}
    assert set(found) == {"vone", "vfive", "vmany"}, output[-2000:]
    return found


@pytest.mark.parametrize("name, fingers", [("vfive", 5), ("vmany", 45)])
def test_fingers_add_up(currents, name, fingers):
    # The tables hold one finger. With ngbehavior=hsa the kit's model bin
    # follows W/nf, so a device of nf fingers carries nf times a finger's
    # current. Probe runs without a .spiceinit stopped at parameter checking
    # on the nf = 5 device and gave 23 % less current on the nf = 45 one.
    assert currents[name] == pytest.approx(fingers * currents["vone"], rel=1e-5)
