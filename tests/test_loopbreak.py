from pathlib import Path

import numpy as np
import pytest

from inigm.loopbreak import LoopBreakError, break_loop
from inigm.measure import TIAN_CURRENT_RUN, loop_figures, read_wrdata, tian_loop_gain, tian_probe

FIXTURES = Path(__file__).resolve().parent / "fixtures"
LEVEL1_MODELS = [".model nfet_l1 nmos level=1 vto=0.5 kp=100u lambda=0.05",
                 ".model pfet_l1 pmos level=1 vto=-0.5 kp=40u lambda=0.05",
                 "vdd vdd 0 1.8", "cd in 0 1p"]


def changed_lines(before, after):
    assert len(before.splitlines()) == len(after.splitlines())
    return [new for old, new in zip(before.splitlines(), after.splitlines()) if old != new]


def reached(text, start):
    """Nodes of a netlist that start reaches through R elements."""
    neighbours = {}
    for line in text.lower().splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].startswith("r"):
            neighbours.setdefault(fields[1], set()).add(fields[2])
            neighbours.setdefault(fields[2], set()).add(fields[1])
    found, stack = {start}, [start]
    while stack:
        for other in neighbours.get(stack.pop(), ()):
            if other not in found:
                found.add(other)
                stack.append(other)
    return found


def test_hierarchical_netlist(cases):
    text = (cases / "loop_hier.spice").read_text()
    broken, moved = break_loop(text)
    assert moved == 2
    changed = changed_lines(text, broken)
    assert len(changed) == 3
    # the port list ends on its continuation line
    assert changed[0] == "+ bias2 bias3 rtap0 rtap1 in_gate"
    assert changed[1].startswith("XM1 fold_a in_gate tail vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=10 nf=2 ad=")
    # XM6 has its gate on a continuation line
    assert changed[2] == "+ in_gate tail vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=10 nf=2 mult=1 m=1"


def test_flat_extracted_netlist(cases):
    text = (cases / "loop_flat.spice").read_text()
    broken, moved = break_loop(text)
    assert moved == 3
    changed = changed_lines(text, broken)
    assert len(changed) == 4
    assert changed[0].startswith(".subckt csa in out") and changed[0].endswith("rtap0 rtap1 in_gate")
    assert changed[1].split()[:5] == ["X0", "a_1210_412#", "in_gate", "a_1180_118#", "vss"]
    assert changed[2].split()[:3] == ["X1", "a_1180_118#", "in_gate"]
    assert changed[3].split()[:3] == ["X5", "a_2000_100#", "in_gate"]
    # the parasitic network, the capacitor and the drain on a piece of in stay put
    for line in ("R0 in in__1 12.5", "C1 in__1 vss 0.4f", "X6 in out sky130_fd_pr__cap_mim_m3_1 l=1.49 w=1.49"):
        assert line in broken.splitlines()


def test_piece_names_are_case_blind(cases):
    text = (cases / "loop_flat.spice").read_text().replace("in__2", "IN__2")
    assert break_loop(text)[1] == 3


@pytest.mark.parametrize("name", [
    "loop_no_gate.spice",
    "loop_garbled_no_subckt.spice",
    "loop_garbled_unterminated.spice",
    "loop_garbled_terminals.spice",
    "loop_garbled_continuation.spice",
    "loop_garbled_resistor.spice",
])
def test_bad_netlists_raise(cases, name):
    with pytest.raises(LoopBreakError):
        break_loop((cases / name).read_text())


def test_netlists_made_up_in_place_raise(cases):
    text = (cases / "loop_hier.spice").read_text()
    with pytest.raises(LoopBreakError, match="already exists"):
        break_loop(text, new_node="tail")
    with pytest.raises(LoopBreakError, match="no port"):
        break_loop(text, node="fold_a")
    with pytest.raises(LoopBreakError, match="more than once"):
        break_loop(text + text)
    with pytest.raises(LoopBreakError, match="inside"):
        break_loop(text.replace(".ends", ".subckt inner a b\n.ends", 1))
    with pytest.raises(LoopBreakError):
        break_loop("")


def test_broken_loop_keeps_the_operating_point(cases, ngspice):
    # the same level-1 stage closed directly and through the probe; the probe is 0 V at DC
    dut = (cases / "loop_level1.spice").read_text()
    broken, moved = break_loop(dut)
    assert moved == 1
    header = ["set wr_singlescale", "set wr_vecnames", "set numdgt=15"]
    closed = "\n".join(["closed loop", dut, *LEVEL1_MODELS, "xdut in out vdd 0 csa",
                        ".control", *header, "op", "wrdata op.txt v(out) v(in)", ".endc", ".end"])
    probed = "\n".join(["probed loop", broken, *LEVEL1_MODELS, "xdut in out vdd 0 in_gate csa",
                        tian_probe("in", "in_gate").rstrip(),
                        ".control", *header, "op", "wrdata op.txt v(out) v(in)",
                        "ac dec 50 1k 10g", "wrdata vrun.txt v(in_gate)", *TIAN_CURRENT_RUN,
                        "ac dec 50 1k 10g", "wrdata irun.txt i(vtian)", ".endc", ".end"])
    closed_op = read_wrdata(ngspice(closed + "\n", "closed") / "op.txt", ["v(out)", "v(in)"], min_rows=1)
    folder = ngspice(probed + "\n", "probed")
    probed_op = read_wrdata(folder / "op.txt", ["v(out)", "v(in)"], min_rows=1)
    assert 0.3 < closed_op["v(out)"][0] < 1.5
    assert probed_op["v(out)"][0] == pytest.approx(closed_op["v(out)"][0], abs=1e-9)

    voltage_run = read_wrdata(folder / "vrun.txt", ["frequency", "v(in_gate)"])
    current_run = read_wrdata(folder / "irun.txt", ["i(vtian)"])
    loop = tian_loop_gain(voltage_run["v(in_gate)"], current_run["i(vtian)"])
    figures = loop_figures(voltage_run["frequency"], loop)
    # an inverting stage closed on itself is negative feedback, so T starts near 0 deg
    assert figures["loop_gain_db"] > 20
    assert figures["pm_deg"] > 0


def test_break_at_the_node_that_joins_the_gate_network(cases):
    text = (cases / "loop_gate_network.spice").read_text()
    broken, moved = break_loop(text)
    assert moved == 4
    assert changed_lines(text, broken) == [".subckt csa in out vdd vss in_gate",
                                           "R6 in_gate in__n3 7.84", "R7 in_gate in__t7 14493"]

    # the poly resistors and their capacitors hang on in_gate, the rest of in stays on in
    gate_side = {"in__n3", "in__t4", "in__t5", "in__t6", "in__t7"}
    assert reached(broken, "in_gate") == gate_side | {"in_gate"}
    assert reached(broken, "in") == {"in", "in__n0", "in__n5", "in__n1", "in__t1", "in__t2"}
    for line in ("C2 in__n3 vss 0.8f", "C3 in__t4 f2 0.2f", "C4 in__t7 tail 0.1f"):
        assert line in broken.splitlines()


def test_break_where_both_gate_branches_have_joined(cases):
    # in__j2 would hold in__a1 alone, but in__b1 joins further up at in__j1
    text = (cases / "loop_two_branches.spice").read_text()
    broken, moved = break_loop(text)
    assert moved == 2
    assert changed_lines(text, broken) == [".subckt csa in out vdd vss in_gate",
                                           "R3 in_gate in__j2 4.0", "R5 in_gate in__b1 740"]
    assert reached(broken, "in_gate") == {"in_gate", "in__j2", "in__a1", "in__b1"}


def test_no_break_node_moves_the_gates(cases):
    text = (cases / "loop_no_break.spice").read_text()
    broken, moved = break_loop(text)
    assert moved == 2
    changed = changed_lines(text, broken)
    assert [line.split()[:3] for line in changed[1:]] == [["XM1", "f2", "in_gate"], ["XM2", "f2", "in_gate"]]


def test_gate_piece_that_anchors_moves_the_gates(cases):
    text = (cases / "loop_gate_anchors.spice").read_text()
    broken, moved = break_loop(text)
    assert moved == 2
    changed = changed_lines(text, broken)
    assert [line.split()[:3] for line in changed[1:]] == [["XM1", "f2", "in_gate"], ["XM2", "f2", "in_gate"]]
    assert "R1 in in__g 740" in broken.splitlines()

    # without the reset switch the same network opens at in
    free = text.replace("XM3 in__g rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5\n", "")
    assert "R1 in_gate in__g 740" in break_loop(free)[0].splitlines()


# the elements that anchor a piece of in, and so keep it on the in side
@pytest.mark.parametrize("line, anchors", [
    ("C2 in__g vss 1f", False),
    ("C2 in__g out 0.1f", False),
    ("XM2 f3 in__g tail vss sky130_fd_pr__nfet_01v8_lvt w=3.25 l=0.15", False),
    ("R2 in__g in.n4 10", False),
    ("XM2 in__g rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5", True),
    ("XM2 vss rst in__g vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5", True),
    ("XM2 f3 bias tail in__g sky130_fd_pr__pfet_01v8 w=1 l=1", True),
    ("M2 in__g rst vss vss nfet_l1 w=1u l=1u", True),
    ("XC2 in__g out sky130_fd_pr__cap_mim_m3_1 l=1.45 w=1.45", True),
    ("XR2 in__g r_b vss sky130_fd_pr__res_high_po_0p35 l=10", True),
    ("R2 in__g out 100k", True),
    ("D1 vss in__g sky130_fd_pr__diode_pw2nd_05v5 area=1e12 pj=4e6", True),
    ("I1 in__g vss 1u", True),
    ("X2 in__g out buffer", True),
])
def test_which_elements_anchor(cases, line, anchors):
    text = (cases / "loop_one_gate.spice").read_text().replace(".ends", f"{line}\n.ends")
    lines = break_loop(text)[0].splitlines()
    assert ("R1 in in__g 740" in lines) == anchors
    assert ("R1 in_gate in__g 740" in lines) != anchors


def test_extracted_input_network():
    text = (FIXTURES / "loop_csa_extracted_in.spice").read_text()
    broken, moved = break_loop(text)
    assert moved == 4
    changed = changed_lines(text, broken)
    assert changed[1:] == ["Rw23 in_gate in__label0xn3 7.84118", "Rw24 in_gate in__label0xt7 14493.1"]
    fingers = {"in__label0xt4", "in__label0xt5", "in__label0xt6", "in__label0xt7"}
    assert reached(broken, "in_gate") == fingers | {"in_gate", "in__label0xn3"}


def test_gate_pole_stays_in_the_loop(cases, ngspice):
    dut = (cases / "loop_level1_gate.spice").read_text()
    broken, moved = break_loop(dut)
    assert moved == 1
    assert "rg in_gate in__g 10k" in broken.splitlines()
    header = ["set wr_singlescale", "set wr_vecnames", "set numdgt=15"]
    deck = "\n".join(["gate pole in the loop", broken, *LEVEL1_MODELS, "xdut in out vdd 0 in_gate csa",
                      tian_probe("in", "in_gate").rstrip(), ".control", *header, "op",
                      "let gm = @m.xdut.m1[gm]", "let gds = @m.xdut.m1[gds] + @m.xdut.m2[gds]",
                      "wrdata op.txt gm gds", "ac dec 50 1k 10g", "wrdata vrun.txt v(in_gate)",
                      *TIAN_CURRENT_RUN, "ac dec 50 1k 10g", "wrdata irun.txt i(vtian)", ".endc", ".end"])
    folder = ngspice(deck + "\n", "gate_pole")
    small_signal = read_wrdata(folder / "op.txt", ["gm", "gds"], min_rows=1)
    voltage_run = read_wrdata(folder / "vrun.txt", ["frequency", "v(in_gate)"])
    current_run = read_wrdata(folder / "irun.txt", ["i(vtian)"])
    frequency = voltage_run["frequency"]
    figures = loop_figures(frequency, tian_loop_gain(voltage_run["v(in_gate)"], current_run["i(vtian)"]))

    # T = gm Zout Zin/(rf + Zin) / (1 + s rg cg), where Zin is cd in parallel with rg and cg
    rf, rg, cg, cd, cl = 100e3, 10e3, 1e-12, 1e-12, 1e-12
    s = 2j * np.pi * frequency
    z_in = 1 / (s * cd + 1 / (rg + 1 / (s * cg)))
    z_out = 1 / (small_signal["gds"][0] + s * cl + 1 / (rf + z_in))
    feedback = small_signal["gm"][0] * z_out * z_in / (rf + z_in)
    expected = loop_figures(frequency, feedback / (1 + s * rg * cg))
    without_pole = loop_figures(frequency, feedback)

    # the pole at 15.9 MHz takes about 16 deg at the 4.7 MHz crossover
    assert without_pole["pm_deg"] - expected["pm_deg"] > 10
    assert figures["pm_deg"] == pytest.approx(expected["pm_deg"], abs=0.2)
    assert figures["crossover_mhz"] == pytest.approx(expected["crossover_mhz"], rel=1e-3)
