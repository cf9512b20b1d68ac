"""Tests of the column's generated netlists"""

from cells import col64


def test_probed_top_splits_gn_only():
    plain = col64.top().splitlines()[2:]
    expected = []
    for line in plain:
        if line.startswith(".subckt apus_col64 "):
            line = line.replace("apus_col64", "apus_col64_probed") + " gn_pair gn_lna"
        elif line.startswith("xcol "):
            line = line.replace(" gn d1 ", " gn_pair d1 ")
        elif line.startswith("xlna "):
            line = line.replace(" gp gn ", " gp gn_lna ")
        elif line.startswith("cwgn "):
            line = line.replace(" gn ", " gn_lna ")
        expected.append(line)
    assert sum(old != new for old, new in zip(plain, expected)) == 4

    probed = col64.probed().splitlines()
    start = next(k for k, line in enumerate(probed) if line.startswith(".subckt apus_col64_probed "))
    assert probed[start:start + len(expected)] == expected


def test_probed_rig_drives_the_probed_top():
    plain = col64.rig().splitlines()[2:]
    expected = [line.replace(" out vcm apus_col64", " out vcm pair lnaside apus_col64_probed") for line in plain]
    assert sum(old != new for old, new in zip(plain, expected)) == 1

    probed = col64.probed().splitlines()
    assert probed[-len(expected):] == expected
    dut = next(line for line in probed if line.startswith("xdut ")).split()
    assert dut[1:3] == ["VDD", "VSS"]
