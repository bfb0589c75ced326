import pytest

from thimod import merge_fingers

EXTRACTED = """* thimod_opamp, extracted by Magic
.subckt thimod_opamp inp outp vdd vss
X0 outp inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3 as=0.25 ps=2 w=2 l=0.35
X1 tail inp outp vss sky130_fd_pr__nfet_01v8_lvt ad=0.25 pd=2 as=0.5 ps=3 w=2 l=0.35
X2 outp inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.5
X3 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=6 as=1 ps=6 w=5 l=0.35
X4 outp vdd sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 outp tail 1e-15
C1 tail outp 2e-15
C2 outp vss 3e-15
.ends
"""


def test_fingers_in_either_orientation_merge():
    print("merging two fingers drawn in opposite orientations")
    merged = merge_fingers.merge(EXTRACTED).splitlines()
    devices = [line for line in merged if line.startswith("Xmerged")]
    assert devices[0].split()[1:6] == ["outp", "inp", "tail", "vss", "sky130_fd_pr__nfet_01v8_lvt"]
    assert "w=4 ad=1 as=0.5 pd=6 ps=4 l=0.35 nf=2" in devices[0]
    assert "w=2 ad=0.5 as=0.5 pd=3 ps=3 l=0.5 nf=1" in devices[1]
    assert len(devices) == 2


def test_idle_dummy_goes_and_capacitors_add():
    merged = merge_fingers.merge(EXTRACTED)
    assert "vss vss vss vss" not in merged
    assert "X4 outp vdd sky130_fd_pr__cap_mim_m3_1" in merged
    capacitors = [line.split() for line in merged.splitlines() if line.startswith("Cmerged")]
    assert [(c[1], c[2], float(c[3])) for c in capacitors] == [("outp", "tail", 3e-15), ("outp", "vss", 3e-15)]


def test_garbled_device_fails(tmp_path, capsys):
    with pytest.raises(merge_fingers.NetlistError, match="no w or l"):
        merge_fingers.merge("X0 a b c d sky130_fd_pr__nfet_01v8 ad=1 l=1\n")
    assert merge_fingers.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert "no extracted netlist" in capsys.readouterr().err
