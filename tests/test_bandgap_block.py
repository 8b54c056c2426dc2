"""The bandgap block (pigment_ring/blocks/bandgap.py, templates/bandgap.spice.j2, designs/bandgap.toml): its ports,
its netlist made of the primitives' subcircuits only, the validation of its children, and the offset gain that
benches/bandgap/mismatch.sp takes, against a second simulation."""
import dataclasses
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from pigment_ring import designs
from pigment_ring.blocks.bandgap import Bandgap
from pigment_ring.spice import subckt_ports

PFET = "sky130_fd_pr__pfet_01v8"


@pytest.fixture
def bandgap(root) -> Bandgap:
    (block,) = [c for c in designs.load(root / "designs" / "bandgap.toml") if isinstance(c, Bandgap)]
    return block


def block_lines(netlist: str) -> list[str]:
    text = netlist.replace("\n+", " ")
    body = text[text.index(".subckt bandgap "):text.index("\n.ends bandgap\n")]
    return [ln for ln in body.splitlines()[1:] if ln.strip() and not ln.startswith("*")]


def test_ports_in_the_architectures_order(bandgap):
    assert subckt_ports(bandgap.netlist(), "bandgap") == ["VDD", "VSS", "VREF", "IPTAT", "VBIASU", "VBIASL"]


def test_block_holds_only_its_childrens_subcircuits(bandgap):
    netlist = bandgap.netlist()
    children = {c.name for c in bandgap.children}
    defined = set(re.findall(r"^\.subckt (\S+)", netlist, re.M))
    assert defined == children | {"bandgap"}
    lines = block_lines(netlist)
    assert lines and all(ln[0] in "Xx" for ln in lines), lines          # no R, C, V, I, E, G, B ... in the block
    assert sorted(ln.split()[-1] for ln in lines) == sorted(children)
    for child in bandgap.children:                                     # each child's ports all joined, in order
        (line,) = [ln for ln in lines if ln.split()[-1] == child.name]
        assert len(line.split()) == len(child.ports) + 2


def test_nets_of_the_paper_circuit(bandgap):
    """Q1 at Va with R1, R2 from Vb to Q2, R3 from Vb, R4A + R4B from VREF with VBIASL at the tap; the mirror row on
    VBIASU, the cascode row on VBIASL; the pair's inputs on Va and Vb, its output on VBIASU."""
    inst = {i.inst: i.nets for i in bandgap.instances}
    assert inst["pnp"] == {"E1": "va", "E2": "ve2", "E3": "ve3", "B": "VSS", "C": "VSS"}
    r = inst["res"]
    assert (r["R1_1"], r["R1_2"], r["R2_1"], r["R2_2"], r["R3_1"], r["R3_2"]) == ("va", "VSS", "vb", "ve2", "vb", "VSS")
    assert (r["R4A_1"], r["R4A_2"], r["R4B_1"], r["R4B_2"]) == ("VREF", "VBIASL", "VBIASL", "VSS")
    assert inst["mirror"]["G"] == "VBIASU" and inst["mirror"]["S"] == "VDD"
    assert inst["cascode"]["G"] == "VBIASL"
    assert [inst["cascode"][p] for p in ("DA", "DB", "DC")] == ["va", "vb", "VREF"]
    assert [inst["cascode"][p] for p in ("SA", "SB", "SC")] == [inst["mirror"][p] for p in ("DA", "DB", "DC")]
    assert (inst["amp_pair"]["GA"], inst["amp_pair"]["GB"], inst["amp_pair"]["DA"]) == ("va", "vb", "VBIASU")
    assert inst["amp_pair"]["S"] == inst["amp_tail"]["DB"]


def test_counts_of_the_mismatch_deck_follow_the_design(bandgap, root):
    deck = (root / "benches" / "bandgap" / "mismatch.sp").read_text()
    s = bandgap.segments
    assert f"let gain = {bandgap.k} * {s['R4A'] + s['R4B']} * (1 / {s['R2']} + 1 / {s['R3']})" in deck


# ---- validation, just past each limit ------------------------------------------------------------------------

def with_res(bandgap, **segments):
    seg = {**bandgap.segments, **segments}
    return dataclasses.replace(bandgap, res=dataclasses.replace(
        bandgap.res, segments=tuple(seg[r] for r in bandgap.res.resistors)))


def test_r2_of_11_segments_is_refused_and_12_taken(bandgap):
    with pytest.raises(ValueError, match=r"^res: R2 has 10 segments; allowed: >= 12"):
        with_res(bandgap, R2=10)
    assert with_res(bandgap, R2=12).segments["R2"] == 12


def test_r3_not_k_times_r1_is_refused(bandgap):
    r1 = bandgap.segments["R1"]
    with pytest.raises(ValueError, match=rf"^res: R3 has {2 * r1 + 2} segments; allowed: k x R1"):
        with_res(bandgap, R3=2 * r1 + 2)


def test_a_pfet_01v8_mirror_is_refused(bandgap):
    plain = dataclasses.replace(bandgap.mirror, device=PFET)
    with pytest.raises(ValueError, match=r"^mirror: device 'sky130_fd_pr__pfet_01v8'; allowed: .*lvt"):
        dataclasses.replace(bandgap, mirror=plain)


def test_a_cascode_row_unlike_the_mirror_is_refused(bandgap):
    longer = dataclasses.replace(bandgap.cascode, l=bandgap.cascode.l + 1.0)
    with pytest.raises(ValueError, match=r"^cascode: .*allowed: those of the mirror"):
        dataclasses.replace(bandgap, cascode=longer)


def test_a_mirror_whose_branches_are_not_k_to_1_is_refused(bandgap):
    odd = dataclasses.replace(bandgap.mirror, units=(2, 1, 4))
    with pytest.raises(ValueError, match=r"^mirror: units \[2, 1, 4\]; allowed: A and C k times B"):
        dataclasses.replace(bandgap, mirror=odd)


@pytest.mark.parametrize("field,value", [("vref_target_mv", 719.9), ("vref_target_mv", 780.1),
                                         ("i1_ua", 0.0), ("vbiasl_target_mv", 99.0)])
def test_targets_out_of_range_are_refused(bandgap, field, value):
    with pytest.raises(ValueError, match=rf"^{field}: {value}; allowed:"):
        dataclasses.replace(bandgap, **{field: value})


def test_a_child_of_the_wrong_kind_is_refused(bandgap):
    with pytest.raises(ValueError, match=r"^amp_pair: 'bandgap_mirror' is not a PairNmos cell"):
        dataclasses.replace(bandgap, amp_pair=bandgap.mirror)


def test_a_role_naming_no_cell_of_the_file_is_refused(tmp_path, root):
    text = (root / "designs" / "bandgap.toml").read_text().replace('pnp = "bandgap_pnp"', 'pnp = "bandgap_nokit"')
    (tmp_path / "bandgap.toml").write_text(text)
    with pytest.raises(ValueError, match=r"\[bandgap\] pnp = 'bandgap_nokit' names no cell of this file"):
        designs.load(tmp_path / "bandgap.toml")


# ---- the offset gain against a second simulation ---------------------------------------------------------------

def test_offset_gain_of_the_mismatch_deck_against_a_second_simulation(bandgap, root, tmp_path):
    """1 mV forced in series with the pair's Vb input moves Vref by -gain x 1 mV, gain = k R4 (1/R2 + 1/R3) (6.11):
    the schematic (signoff's tt models) within 15 %, which a factor of 2 or a wrong sign would break."""
    pdk = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    netlist = bandgap.netlist().replace("Xamp_pair VBIASU xm va vb tail", "Xamp_pair VBIASU xm va vbos tail")
    netlist = netlist.replace("\n.ends bandgap\n", "\nVOS vbos vb {vos}\n.ends bandgap\n")
    assert netlist.count("VOS vbos vb") == 1
    (tmp_path / "bandgap.spice").write_text(netlist)
    seg = bandgap.segments
    gain = bandgap.k * (seg["R4A"] + seg["R4B"]) * (1 / seg["R2"] + 1 / seg["R3"])
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (tmp_path / "gain.sp").write_text("\n".join([
        "* offset gain of the bandgap: Vref with 0 and 1 mV in series with the pair's Vb input",
        f".lib {pdk} tt", ".param vos=0", ".include bandgap.spice",
        ".options reltol=1e-6 vntol=1e-9 abstol=1e-14",
        "VDD vdd 0 1.8", "XDUT vdd 0 vref iptat vbu vbl bandgap",
        ".nodeset v(xdut.va)=0.70 v(xdut.vb)=0.70 v(xdut.ve2)=0.64 v(vref)=0.76 v(vbl)=0.28 v(xdut.tail)=0.15",
        "+ v(xdut.nbias)=0.5 v(vbu)=1.0 v(xdut.xm)=1.05 v(xdut.pa)=1.5 v(xdut.pb)=1.5 v(xdut.pc)=1.5",
        ".control", "set num_threads=1", "op", "let v0 = v(vref)", 'set v0_value = "$&v0"',
        "alter v.xdut.vos dc = 1m", "op",
        "let dvref_mv = (v(vref) - $v0_value) * 1000", "let vref0_mv = $v0_value * 1000", "print dvref_mv vref0_mv",
        ".endc", ".end", ""]))
    proc = subprocess.run(["ngspice", "-b", "gain.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = dict(re.findall(r"^(\w+) = (\S+)$", proc.stdout, re.M))
    assert proc.returncode == 0 and "dvref_mv" in found, proc.stdout[-1500:] + proc.stderr[-800:]
    assert 675 < float(found["vref0_mv"]) < 825
    # Va = Vb + vos at the pair's inputs when the pair sees vb + vos: the loop holds V(va) = V(vbos), so the core's
    # Vb is 1 mV below Va, as a +1 mV offset (Va - Vb) in the deck's terms: Vref falls by gain x 1 mV
    assert float(found["dvref_mv"]) == pytest.approx(-gain, rel=0.15)
    assert math.isclose(gain, 6.11, abs_tol=0.01)


# ---- the start-up and the filter -------------------------------------------------------------------------------

def test_start_up_and_filter_are_joined_as_drawn_in_the_template(bandgap):
    lines = {i.inst: i.line for i in bandgap.instances}
    assert lines["filter"] == "Xfilter VREF VSS bandgap_filter"
    assert lines["su_sense"] == "Xsu_sense su sd vb ve2 st nbias VSS bandgap_su_sense"
    assert lines["su_load"] == "Xsu_load su sd sd VDD VDD bandgap_su_load"
    assert lines["su_pullup"] == "Xsu_pullup su VREF VBIASU VDD bandgap_su_pullup"
    assert lines["su_switch"] == "Xsu_switch VBIASU VBIASU su su VSS VSS bandgap_su_switch"
    assert lines["su_kick"] == "Xsu_kick VDD su VDD VDD bandgap_su_kick"


@pytest.mark.parametrize("units", [(1, 2), (2, 2)])
def test_a_kick_of_two_branches_is_refused(bandgap, units):
    two = dataclasses.replace(bandgap.su_kick, branches=("K", "L"), units=units)
    with pytest.raises(ValueError, match=r"^su_kick: branches \['K', 'L'\]; allowed: one branch"):
        dataclasses.replace(bandgap, su_kick=two)


def test_kick_capacitance_against_hand(bandgap, tmp_path):
    """The kick's capacitance from the start node at its running level (0.15 V, VDD 1.8 V, inverted), from .ac at
    1 MHz, against W L Cox with the lvt model's oxide, 3.9 eps0 / 4.23 nm = 8.16 fF/um2: 0.980 pF for 6/20 um."""
    pdk = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    kick = bandgap.su_kick
    hand_pf = kick.w * kick.l * sum(kick.units) * 3.9 * 8.854e-12 / 4.23e-9
    (tmp_path / "kick.spice").write_text(kick.netlist())
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (tmp_path / "kick.sp").write_text("\n".join([
        "* the kick's capacitance at the start node's running level", f".lib {pdk} tt", ".include kick.spice",
        "VDD vdd 0 1.8", "VG g 0 dc 0.15 ac 1", f"X1 vdd g vdd vdd {kick.name}",
        ".control", "set num_threads=1", "ac lin 1 1meg 1meg",
        "let c_pf = abs(imag(i(vg))) / (2 * pi * 1e6) * 1e12", "print c_pf", ".endc", ".end", ""]))
    proc = subprocess.run(["ngspice", "-b", "kick.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = dict(re.findall(r"^(\w+) = (\S+)$", proc.stdout, re.M))
    assert proc.returncode == 0 and "c_pf" in found, proc.stdout[-1500:] + proc.stderr[-800:]
    assert hand_pf == pytest.approx(0.980, abs=0.001)
    assert float(found["c_pf"]) == pytest.approx(hand_pf, rel=0.10)


def test_a_kick_that_is_not_lvt_is_refused(bandgap):
    plain = dataclasses.replace(bandgap.su_kick, device="sky130_fd_pr__pfet_01v8")
    with pytest.raises(ValueError, match=r"^su_kick: device 'sky130_fd_pr__pfet_01v8'; allowed: "):
        dataclasses.replace(bandgap, su_kick=plain)


def test_a_sensor_without_its_tail_row_is_refused(bandgap):
    no_tail = dataclasses.replace(bandgap.su_sense, tail_units=0)
    with pytest.raises(ValueError, match=r"^su_sense: tail_units 0; allowed: 2 or 4"):
        dataclasses.replace(bandgap, su_sense=no_tail)


@pytest.mark.parametrize("units", [(2, 2), (2, 4)])
def test_a_sensor_load_without_more_units_on_its_output_is_refused(bandgap, units):
    load = dataclasses.replace(bandgap.su_load, units=units)
    with pytest.raises(ValueError, match=rf"^su_load: branches \['A', 'B'\], units \[{units[0]}, {units[1]}\]; "
                                         r"allowed: two branches, the first"):
        dataclasses.replace(bandgap, su_load=load)


def test_a_sensor_load_of_4_to_2_is_taken(bandgap):
    load = dataclasses.replace(bandgap.su_load, units=(4, 2))
    assert dataclasses.replace(bandgap, su_load=load).su_load.units == (4, 2)


def test_a_switch_with_a_tail_row_is_refused(bandgap):
    tailed = dataclasses.replace(bandgap.su_switch, tail_units=4)
    with pytest.raises(ValueError, match=r"^su_switch: tail_units 4; allowed: 0"):
        dataclasses.replace(bandgap, su_switch=tailed)


def test_a_filter_that_is_not_a_mim_array_is_refused(bandgap):
    with pytest.raises(ValueError, match=r"^filter: 'bandgap_res' is not a MimArray cell"):
        dataclasses.replace(bandgap, filter=bandgap.res)


# ---- the PTAT current output -----------------------------------------------------------------------------------

def test_ptat_loop_is_joined_as_drawn_in_the_template(bandgap):
    """The loop's pair holds vy (top of R5) at Va, its output mirror feeds vy and sources IPTAT; R5 runs from vy to
    Q3's emitters (E3)."""
    lines = {i.inst: i.line for i in bandgap.instances}
    assert lines["ptat_pair"] == "Xptat_pair gp xp va vy tp nbias VSS bandgap_ptat_pair"
    assert lines["ptat_load"] == "Xptat_load xp gp xp VDD VDD bandgap_ptat_load"
    assert lines["ptat_out"] == "Xptat_out vy IPTAT gp VDD VDD bandgap_ptat_out"
    inst = {i.inst: i.nets for i in bandgap.instances}
    assert (inst["res"]["R5_1"], inst["res"]["R5_2"], inst["pnp"]["E3"]) == ("vy", "ve3", "ve3")
    assert "IPTAT" not in {n for i in bandgap.instances if i.inst != "ptat_out" for n in i.nets.values()}


def test_a_pnp_array_without_q3_is_refused(bandgap):
    with pytest.raises(ValueError, match=r"^pnp: n3 0; allowed: a Q3 group"):
        dataclasses.replace(bandgap, pnp=dataclasses.replace(bandgap.pnp, n3=0))


def test_a_string_without_r5_is_refused(bandgap):
    res = dataclasses.replace(bandgap.res, resistors=bandgap.res.resistors[:5], segments=bandgap.res.segments[:5])
    with pytest.raises(ValueError, match=r"^res: resistors \['R1', 'R2', 'R3', 'R4A', 'R4B'\]; allowed: R1, R2, R3, "
                                         r"R4A, R4B, R5"):
        dataclasses.replace(bandgap, res=res)


def test_a_ptat_pair_without_its_tail_row_is_refused(bandgap):
    with pytest.raises(ValueError, match=r"^ptat_pair: tail_units 0; allowed: 2 or 4"):
        dataclasses.replace(bandgap, ptat_pair=dataclasses.replace(bandgap.ptat_pair, tail_units=0))


def test_a_ptat_output_of_one_branch_is_refused(bandgap):
    one = dataclasses.replace(bandgap.su_pullup, name="one_branch", device=bandgap.ptat_out.device)
    with pytest.raises(ValueError, match=r"^ptat_out: branches \['T'\]; allowed: two"):
        dataclasses.replace(bandgap, ptat_out=one)


def test_an_unequal_ptat_load_is_refused(bandgap):
    with pytest.raises(ValueError, match=r"^ptat_load: branches \['A', 'B'\], units \[2, 1\]; allowed: two branches of "
                                         r"equal units"):
        dataclasses.replace(bandgap, ptat_load=bandgap.su_load)
