from pathlib import Path

import pytest

from wradcount.operating import parse_show, saturation_margins

CASE = (Path(__file__).parent / "cases" / "show_op.txt").read_text()


def test_mos_tables_are_read_and_others_skipped():
    devices = parse_show(CASE)
    assert sorted(devices) == sorted([
        "m.xch.xamp.x4.msky130", "m.xch.xamp.x22.msky13", "m.xch.xrst.xmsrc.msky",
        "m.xch.xbias.xpc9.msk", "m.xch.xdisc.x9.msky13", "m.xdbuf.x0.msky130_fd"])
    assert devices["m.xch.xamp.x22.msky13"] == {"vds": -0.163, "vdsat": 0.067, "id": 3.93e-6}


def test_margins_take_conducting_devices_with_voltage_across_them():
    margins = saturation_margins(parse_show(CASE), "m.xch.")
    assert [name for _, name in margins] == [
        "m.xch.xamp.x22.msky13", "m.xch.xamp.x4.msky130", "m.xch.xrst.xmsrc.msky"]
    assert margins[0][0] == pytest.approx(0.096)
    assert margins[1][0] == pytest.approx(0.113)
    assert margins[2][0] == pytest.approx(0.455)


def test_the_smallest_margin_comes_first_in_either_order():
    devices = {"m.xch.a": {"vds": 0.3, "vdsat": 0.1, "id": 1e-6},
               "m.xch.b": {"vds": -0.2, "vdsat": -0.15, "id": -1e-6}}
    reversed_devices = dict(reversed(list(devices.items())))
    for table in (devices, reversed_devices):
        assert saturation_margins(table, "m.xch.")[0] == pytest.approx((0.05, "m.xch.b"))


def test_garbled_tables_fail():
    with pytest.raises(ValueError, match="no MOS"):
        parse_show("nothing here\n")
    with pytest.raises(ValueError, match="vdsat"):
        parse_show(CASE.replace("      vdsat              0.112000", "      vdsat              ?????????", 1))
    with pytest.raises(ValueError, match="lacks"):
        parse_show("\n".join(line for line in CASE.splitlines() if "id  " not in line))
    with pytest.raises(ValueError, match="no conducting"):
        saturation_margins(parse_show(CASE), "m.xch.xnone.")
