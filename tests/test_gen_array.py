import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import gen_array  # noqa: E402


def test_committed_array_netlist_equals_its_script():
    assert (ROOT / "spice/tcam_array.sp").read_text() == gen_array.netlist()


def test_array_places_seventeen_words_sixteen_dummies_and_one_tie_row():
    text = gen_array.netlist().replace("\n+", "")
    cells = [line.split()[-1] for line in text.splitlines() if line.startswith("x")]
    assert cells.count("tcam_word") == 17
    assert cells.count("tcam_dummy") == 16
    assert cells.count("tcam_tie") == 1


def test_replica_digit_zero_stores_zero_and_the_rest_store_x():
    bits = gen_array.REPLICA_BITS
    assert (bits["BLA0"], bits["BLNA0"], bits["BLB0"], bits["BLNB0"]) == ("VDDP", "VSS", "VSS", "VDDP")
    for digit in range(1, 8):
        assert (bits[f"BLA{digit}"], bits[f"BLNA{digit}"]) == ("VSS", "VDDP")
        assert (bits[f"BLB{digit}"], bits[f"BLNB{digit}"]) == ("VSS", "VDDP")
