import pytest

from qdll import kit


def test_buffer_ports_and_devices():
    lines = kit.schematic("BUFx2_ASAP7_75t_R").splitlines()
    assert lines[1] == ".subckt BUFx2_ASAP7_75t_R VSS VDD A Y"
    devices = [line for line in lines if line.startswith("N")]
    assert len(devices) == 4
    assert not any("w=" in line.lower() for line in devices)
    assert sum("nfin=6" in line for line in devices) == 2  # output stage
    assert sum("nfin=2" in line for line in devices) == 2  # input stage


def test_unknown_cell_fails():
    with pytest.raises(kit.KitError):
        kit.schematic("NOCELLx1_ASAP7_75t_R")


def test_missing_kit_fails(tmp_path):
    with pytest.raises(kit.KitError):
        kit.schematic("BUFx2_ASAP7_75t_R", pdk_root=tmp_path / "nokit")
