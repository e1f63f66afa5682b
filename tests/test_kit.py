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


def test_flop_and_inverter_keep_their_kit_port_order():
    flop = kit.schematic("DFFASRHQNx1_ASAP7_75t_R").splitlines()
    assert flop[1] == ".subckt DFFASRHQNx1_ASAP7_75t_R CLK D QN RESETn SETn VDD VSS"
    assert sum(line.startswith("N") for line in flop) == 32
    inverter = kit.schematic("INVx1_ASAP7_75t_R").splitlines()
    assert inverter[1] == ".subckt INVx1_ASAP7_75t_R A VDD VSS Y"
    assert [line.split()[1:4] for line in inverter if line.startswith("N")] == [["Y", "A", "VSS"], ["Y", "A", "VDD"]]


def fake_kit(root, ports):
    netlist = root / kit.KIT_NETLIST
    netlist.parent.mkdir(parents=True)
    netlist.write_text(f".SUBCKT BUFx2_ASAP7_75t_R {ports}\nMM0 Y A VSS VSS nmos_rvt w=81.0n l=20n nfin=3\n.ENDS\n")
    return root


def test_listed_order_is_checked_against_the_kit(tmp_path):
    root = fake_kit(tmp_path, "A VDD VSS Y")
    assert kit.schematic("BUFx2_ASAP7_75t_R", pdk_root=root).splitlines()[1] == ".subckt BUFx2_ASAP7_75t_R VSS VDD A Y"
    with pytest.raises(kit.KitError):
        kit.schematic("BUFx2_ASAP7_75t_R", pdk_root=fake_kit(tmp_path / "other", "A VDD VSS Z"))


def test_main_writes_every_listed_cell(tmp_path):
    assert kit.main(tmp_path) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(f"{cell}.spice" for cell in kit.CELLS)
