"""Parameter validation, the common-centroid pattern and the templates of mirror_pmos_cc and ring_nwell.

No Magic here. The kit's generator defaults are read from $PDK_ROOT's sky130A.tcl, as the library does.
"""
import re
from fractions import Fraction

import pytest

from pigment_ring import designs, magic
from pigment_ring.primitives import mos_units
from pigment_ring.primitives.mirror_pmos_cc import DUMMY, MirrorPmosCC, centroid_pattern
from pigment_ring.primitives.pair_nmos import PairNmos
from pigment_ring.primitives.rings import RingNwell
from pigment_ring.spice import device_lines, subckt_ports

PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8"


def kit_minimum(key, device=PFET):
    return float(magic.generator_defaults(device)[key])


# ---- validation, just past each limit ------------------------------------------------------------------------

def test_w_just_below_kit_minimum_is_refused():
    wmin = kit_minimum("wmin")
    with pytest.raises(ValueError, match=r"^w: .*below the kit's minimum.*>= 0.42"):
        MirrorPmosCC(w=round(wmin - 0.005, 3), branches=("A",), units=(1,))


def test_l_just_below_015_is_refused_and_015_is_taken():
    assert kit_minimum("lmin") == 0.15
    with pytest.raises(ValueError, match=r"^l: 0.145 um is below the kit's minimum; allowed: >= 0.15 um"):
        MirrorPmosCC(l=0.145)
    assert MirrorPmosCC(l=0.15).l == 0.15


def test_w_just_below_the_track_room_is_refused():
    # two branches need three metal2 tracks over the unit: w >= 3 x 0.45 um
    assert MirrorPmosCC(w=1.35).w == 1.35
    with pytest.raises(ValueError, match=r"^w: 1.345 um leaves no room for 3 metal2 tracks.*>= 1.35 um"):
        MirrorPmosCC(w=1.345)


def test_off_grid_size_is_refused():
    with pytest.raises(ValueError, match=r"^w: 4.002 um is off the 5 nm grid"):
        MirrorPmosCC(w=4.002)


@pytest.mark.parametrize("units", [(0, 2), (2, 0), (-1, 2), (2, -2)])
def test_zero_or_negative_units_are_refused(units):
    with pytest.raises(ValueError, match=r"^units: branch [AB] has -?\d+ units; allowed: whole numbers >= 1"):
        MirrorPmosCC(units=units)


def test_one_unit_is_taken():
    assert MirrorPmosCC(branches=("A",), units=(1,)).row_pattern == "D A D"


@pytest.mark.parametrize("units", [(1, 1), (3, 3), (1, 3), (1, 1, 2)])
def test_ratio_list_with_two_odd_counts_fits_no_pattern(units):
    branches = tuple("ABC"[: len(units)])
    with pytest.raises(ValueError, match=r"^units: .* odd counts .* at most one odd count"):
        MirrorPmosCC(branches=branches, units=units)


def test_ratio_list_with_one_odd_count_is_taken():
    assert MirrorPmosCC(units=(1, 2)).row_pattern == "D B A B D"
    assert MirrorPmosCC(units=(3, 2)).row_pattern == "D B A A A B D"


def test_dummy_name_and_repeated_branch_are_refused():
    with pytest.raises(ValueError, match=r"^branches: 'D' is not a branch name"):
        MirrorPmosCC(branches=("A", "D"))
    with pytest.raises(ValueError, match=r"^branches: \['A', 'A'\] repeats a name"):
        MirrorPmosCC(branches=("A", "A"))


def test_unit_count_list_of_wrong_length_is_refused():
    with pytest.raises(ValueError, match=r"^units: 3 counts for 2 branches"):
        MirrorPmosCC(units=(2, 4, 2))


def test_other_device_is_refused():
    with pytest.raises(ValueError, match=r"^device: 'sky130_fd_pr__nfet_01v8' is not drawn by this primitive"):
        MirrorPmosCC(device="sky130_fd_pr__nfet_01v8")


def test_unknown_device_is_refused_naming_the_allowed_devices():
    with pytest.raises(ValueError, match=r"^device: 'sky130_fd_pr__pfet_nokit' is not drawn by this primitive; "
                                         r"allowed: sky130_fd_pr__pfet_01v8, sky130_fd_pr__pfet_01v8_lvt$"):
        MirrorPmosCC(device="sky130_fd_pr__pfet_nokit")


def test_lvt_l_just_below_its_own_kit_minimum_is_refused_and_035_is_taken():
    # the lvt generator's lmin (0.35 um) is read from sky130A.tcl, not the pfet_01v8's 0.15 um
    assert kit_minimum("lmin", PFET_LVT) == 0.35
    with pytest.raises(ValueError, match=r"^l: 0.345 um is below the kit's minimum; allowed: >= 0.35 um "
                                         r"\(sky130_fd_pr__pfet_01v8_lvt\)$"):
        MirrorPmosCC(device=PFET_LVT, l=0.345)
    assert MirrorPmosCC(device=PFET_LVT, l=0.35).l == 0.35


def test_unknown_sources_value_is_refused():
    with pytest.raises(ValueError, match=r"^sources: 'shared'; allowed: common, branch"):
        MirrorPmosCC(sources="shared")


@pytest.mark.parametrize("branches,units,w_min", [
    (("A",), (1,), 0.9), (("A", "B"), (2, 4), 1.8), (("A", "B", "C"), (2, 1, 2), 2.7),
])
def test_w_just_below_the_track_room_of_a_branch_sources_row_is_refused(branches, units, w_min):
    # one source and one drain track a branch: w >= 0.45 um x (2 x branches)
    n = 2 * len(branches)
    assert MirrorPmosCC(branches=branches, units=units, sources="branch", w=w_min).w == w_min
    below = round(w_min - 0.005, 3)
    with pytest.raises(ValueError, match=rf"^w: {below} um leaves no room for {n} metal2 tracks "
                                         rf"\(one source per branch and one drain per branch\).*>= {w_min} um$"):
        MirrorPmosCC(branches=branches, units=units, sources="branch", w=below)


def test_ring_side_just_below_minimum_is_refused():
    assert RingNwell("r", 0.6, 0.6).width == 0.6
    with pytest.raises(ValueError, match=r"^height: 0.595 um is below the ring's minimum; allowed: >= 0.6 um"):
        RingNwell("r", 1.0, 0.595)


# ---- the common-centroid pattern ------------------------------------------------------------------------------

def centroids(pattern):
    cols = {}
    for i, b in enumerate(pattern):
        cols.setdefault(b, []).append(i)
    return {b: Fraction(sum(c), len(c)) for b, c in cols.items()}


def test_signed_off_pattern_is_the_issue_row():
    m = MirrorPmosCC(branches=("A", "B"), units=(2, 4))
    assert m.row_pattern == "D B A B B A B D"
    assert m.ratio == [1, 2]


@pytest.mark.parametrize("branches,units", [
    (("A", "B"), (2, 4)), (("B", "A"), (4, 2)), (("A", "B"), (4, 2)), (("B", "A"), (2, 4)),
    (("A", "B", "C"), (2, 1, 2)), (("C", "B", "A"), (2, 1, 2)), (("A", "B", "C"), (1, 2, 4)),
    (("A", "B", "C"), (4, 2, 1)), (("A", "B"), (3, 8)), (("B", "A"), (8, 3)),
])
def test_every_branch_centroid_is_the_array_centre(branches, units):
    m = MirrorPmosCC(branches=branches, units=units)
    centre = Fraction(m.columns - 1, 2)
    row = m.row_pattern.split()
    for b, c in centroids(row).items():
        if b != DUMMY:
            assert c == centre, (b, row)
    # and in the drawn unit positions (x and y of each unit's centre)
    for b in branches:
        us = [m.unit_centre(u) for u in m.unit_list if u.branch == b]
        xs, ys = [x for x, _ in us], [y for _, y in us]
        aw, ah = m.array_size
        assert abs(sum(xs) / len(xs) - aw / 2) < 1e-9
        assert abs(sum(ys) / len(ys) - ah / 2) < 1e-9


def test_pattern_does_not_depend_on_the_order_branches_are_given():
    a = centroid_pattern(("A", "B", "C"), (2, 1, 4))
    b = centroid_pattern(("C", "B", "A"), (4, 1, 2))
    assert a == b


def test_a_side_by_side_row_is_off_centre():
    # the check above is not vacuous: A A B B B B puts A's centroid 2 columns left of the centre
    c = centroids(["A", "A", "B", "B", "B", "B"])
    assert c["A"] != Fraction(5, 2) and c["B"] != Fraction(5, 2)


# ---- the templates --------------------------------------------------------------------------------------------

def test_mirror_template_port_order_and_device_count():
    m = MirrorPmosCC(branches=("A", "B"), units=(2, 4))
    text = m.netlist()
    assert subckt_ports(text, m.name) == ["DA", "DB", "G", "S", "NW"]
    devices = device_lines(text, m.name)
    assert len(devices) == 3 * 8          # 6 active units, 2 row-end dummies, 2 rows of 8 dummies
    drains = [d.split()[1] for d in devices]
    assert drains.count("DA") == 2 and drains.count("DB") == 4 and drains.count("NW") == 18
    for d in devices:
        words = d.split()
        assert words[5] == PFET and "w=4.0" in words and "l=8.0" in words
        if words[1] == "NW":
            assert words[1:5] == ["NW"] * 4       # dummies tied off on the well


def test_mirror_template_for_three_branches():
    m = MirrorPmosCC(branches=("A", "B", "C"), units=(2, 1, 2), w=6.0, l=12.0)
    text = m.netlist()
    assert subckt_ports(text, m.name) == ["DA", "DB", "DC", "G", "S", "NW"]
    assert len(device_lines(text, m.name)) == 3 * 7


def test_branch_sources_row_has_a_source_port_a_branch_and_each_unit_on_its_own():
    m = MirrorPmosCC(branches=("A", "B", "C"), units=(2, 1, 2), w=6.0, l=12.0, sources="branch")
    text = m.netlist()
    assert m.ports == ["DA", "DB", "DC", "G", "SA", "SB", "SC", "NW"]
    assert subckt_ports(text, m.name) == ["DA", "DB", "DC", "G", "SA", "SB", "SC", "NW"]
    active = {}
    for d in device_lines(text, m.name):
        drain, gate, source, body = d.split()[1:5]
        if drain == "NW":
            assert [gate, source, body] == ["NW"] * 3          # dummies stay tied off on the well
            continue
        branch = drain[1:]
        assert source == f"S{branch}" and gate == "G" and body == "NW", d
        active[branch] = active.get(branch, 0) + 1
    assert active == {"A": 2, "B": 1, "C": 2}


def test_lvt_cell_of_the_design_file_draws_lvt_units(root):
    cells = {c.name: c for c in designs.load(root / "designs" / "primitives.toml")}
    m = cells["mirror_pmos_cc_lvt"]
    text = m.netlist()
    assert subckt_ports(text, m.name) == ["DA", "DB", "G", "S", "NW"]
    devices = device_lines(text, m.name)
    assert len(devices) == 24
    for d in devices:
        words = d.split()
        assert words[5] == PFET_LVT and "w=6.0" in words and "l=12.0" in words
    assert m.row_pattern == cells["mirror_pmos_cc"].row_pattern == "D B A B B A B D"


def test_ring_template_has_its_port_and_no_device():
    r = RingNwell("ring_nwell", 20.0, 10.0)
    assert subckt_ports(r.netlist(), "ring_nwell") == ["NW"]
    assert device_lines(r.netlist(), "ring_nwell") == []


def test_pins_name_every_port_in_order():
    m = MirrorPmosCC()
    assert list(m.pins()) == m.ports
    layers = {p: layer for p, (layer, _) in m.pins().items()}
    assert layers == {"DA": "metal2", "DB": "metal2", "G": "metal2", "S": "metal2", "NW": "metal1"}


# ---- the kit's defaults and the design files ------------------------------------------------------------------

def test_generator_defaults_are_read_from_the_kit():
    d = magic.generator_defaults(PFET)
    assert d["wmin"] == "0.42" and d["lmin"] == "0.15"


def test_generator_defaults_of_an_unknown_device_fail():
    with pytest.raises(ValueError, match=r"^device: 'nokit_fet' has no generator defaults"):
        magic.generator_defaults("nokit_fet")


def test_garbled_generator_defaults_fail():
    text = "proc sky130::x_defaults {} {\n    return {w 0.42 l {0.15}\n}"
    with pytest.raises(ValueError):
        magic.generator_defaults("x", text)
    with pytest.raises(ValueError, match="not key/value pairs"):
        magic.generator_defaults("x", "proc sky130::x_defaults {} {\n return {w 0.42 l}\n}")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(magic.MagicError, match="PDK_ROOT is not set"):
        MirrorPmosCC()


def test_design_file_of_the_project_loads(root):
    names = [c.name for c in designs.load_all(root / "designs")]
    assert "mirror_pmos_cc" in names and "ring_nwell" in names


@pytest.mark.parametrize("text,message", [
    ('[m]\nprimitive = "mirror_pmos_cc"\nwidth = 3\n', r"\[m\] width is not a parameter of mirror_pmos_cc"),
    ('[m]\nprimitive = "nokit"\n', r"\[m\] primitive = 'nokit'; allowed: mim_array, mirror_pmos_cc, pair_nmos, pnp_array, res_string, ring_nwell, ring_pnp, ring_ptap"),
    ('[m]\nprimitive = "mirror_pmos_cc"\nunits = [2, 0]\n', r"\[m\] units: branch B has 0 units"),
    ('[m\nprimitive = "mirror_pmos_cc"\n', r"is not TOML"),
])
def test_bad_design_file_fails_naming_the_field(tmp_path, text, message):
    path = tmp_path / "bad.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        designs.load(path)


def test_missing_design_file_fails(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        designs.load(tmp_path / "none.toml")


def test_an_lvt_unit_longer_than_the_kits_model_bins_is_refused():
    """The kit's pfet_01v8_lvt bins of signoff's model set (libs.tech/combined) end at L = 20.2 um: L = 20.5 um
    would draw, then fail in ngspice with 'could not find a valid modelname'; the library refuses it, naming l."""
    with pytest.raises(ValueError, match=r"^l: 20.5 um is past the kit's model bins of sky130_fd_pr__pfet_01v8_lvt; "
                                         r"allowed: 0.35 to 20.2 um \(no bin in libs.tech/combined/"):
        MirrorPmosCC(device="sky130_fd_pr__pfet_01v8_lvt", w=6.0, l=20.5, branches=("A", "B", "C"), units=(2, 1, 2))


# ---- the kit's model bins, read from its model files -----------------------------------------------------------

def kit_bin_top(device, key):
    """The largest size that every model file of `device` still bins."""
    return min(max(getattr(b, key) for b in mos_units.model_bins(path, device))
               for path in mos_units.model_files(device))


def lvt_mirror(**size):
    return MirrorPmosCC(device=PFET_LVT, branches=("A", "B", "C"), units=(2, 1, 2), **size)


def nfet_pair(**size):
    return PairNmos(**size)


UNITS = [(PFET_LVT, lvt_mirror), (NFET, nfet_pair)]


@pytest.mark.parametrize("device,make", UNITS)
def test_the_longest_bins_l_is_taken_and_5_nm_past_it_is_refused(device, make):
    top = kit_bin_top(device, "lmax")
    assert top == 20.2
    assert make(w=6.0, l=top).l == top
    with pytest.raises(ValueError, match=rf"^l: 20.205 um is past the kit's model bins of {device}; allowed: 0.\d+ "
                                         rf"to 20.2 um \(no bin in libs.tech/combined/continuous/models_fet.spice\)$"):
        make(w=6.0, l=round(top + 0.005, 3))


@pytest.mark.parametrize("device,make", UNITS)
def test_the_widest_bins_w_is_taken_and_5_nm_past_it_is_refused(device, make):
    top = kit_bin_top(device, "wmax")
    assert top == 100.0
    assert make(w=top, l=2.0).w == top
    with pytest.raises(ValueError, match=rf"^w: 100.005 um is past the kit's model bins of {device}; allowed: "
                                         rf"0.42 to 100 um \(no bin in libs.ref/sky130_fd_pr/spice/{device}__tt."):
        make(w=round(top + 0.005, 3), l=2.0)


def test_the_bins_come_from_combined_and_each_ngspice_corner_and_are_read_once():
    paths = mos_units.model_files(PFET_LVT)
    assert [p.name for p in paths] == ["models_fet.spice"] + [f"{PFET_LVT}__{c}.pm3.spice"
                                                              for c in ("tt", "ss", "ff", "sf", "fs")]
    lvt_mirror(w=6.0, l=12.0)
    misses = mos_units.model_bins.cache_info().misses
    lvt_mirror(w=6.0, l=12.0)
    assert mos_units.model_bins.cache_info().misses == misses


def fake_model_file(tmp_path, monkeypatch, text):
    path = tmp_path / "fake.pm3.spice"
    if text is not None:
        path.write_text(text)
    monkeypatch.setattr(mos_units, "model_files", lambda device: (path,))
    return path


def test_a_missing_model_file_fails_naming_it(tmp_path, monkeypatch):
    path = fake_model_file(tmp_path, monkeypatch, None)
    with pytest.raises(magic.MagicError, match=rf"^the kit's model file is missing: {re.escape(str(path))}$"):
        lvt_mirror(w=6.0, l=12.0)


@pytest.mark.parametrize("text,message", [
    ("* no subcircuit here\n", r"has no .model bins in the kit's model file"),
    (f".subckt {PFET_LVT} d g s b\n.ends\n", r"has no .model bins in the kit's model file"),
    (f".subckt {PFET_LVT} d g s b\n.model m.0 pmos\n+ lmin = 3.5e-07 lmax = {{lx}}\n+ wmin = 4.2e-07 wmax = 1e-4\n"
     ".ends\n", r"the model card m.0 of sky130_fd_pr__pfet_01v8_lvt has no number for lmax in the kit's model file"),
    (f".subckt {PFET_LVT} d g s b\n.model m.0 pmos\n+ lmin = 3.5e-07 lmax = 2e-05 wmin = 4.2e-07\n.ends\n",
     r"the model card m.0 of sky130_fd_pr__pfet_01v8_lvt has no number for wmax in the kit's model file"),
])
def test_a_garbled_model_file_fails_naming_it(tmp_path, monkeypatch, text, message):
    path = fake_model_file(tmp_path, monkeypatch, text)
    with pytest.raises(ValueError, match=rf"^device: .*{message} {re.escape(str(path))}$"):
        lvt_mirror(w=6.0, l=12.0)


def test_a_fake_model_file_with_a_gap_in_l_states_the_range_at_this_w(tmp_path, monkeypatch):
    card = "+ lmin = {} lmax = {} wmin = {} wmax = {}\n"
    fake_model_file(tmp_path, monkeypatch, f".subckt {PFET_LVT} d g s b\n"
                    f".model m.0 pmos\n{card.format('3.5e-7', '2e-5', '5e-6', '1e-4')}"
                    f".model m.1 pmos\n{card.format('3.5e-7', '8e-6', '4.2e-7', '5e-6')}"
                    f".model m.2 pmos\n{card.format('1e-5', '2e-5', '4.2e-7', '5e-6')}.ends\n")
    assert lvt_mirror(w=6.0, l=9.0).l == 9.0
    with pytest.raises(ValueError, match=r"^l: 9.0 um is past the kit's model bins of sky130_fd_pr__pfet_01v8_lvt; "
                                         r"allowed at w = 4.0 um: 0.35 to 8 um or 10 to 20 um \(no bin in "):
        lvt_mirror(w=4.0, l=9.0)


def test_ringless_mirror_patterns_and_its_well_pin():
    lvt = dict(device="sky130_fd_pr__pfet_01v8_lvt", w=6.0, l=12.0, branches=("A", "B", "C"), units=(2, 1, 2))
    rows = MirrorPmosCC(ring=False, **lvt)
    ends = MirrorPmosCC(ring=False, dummies="ends", **lvt)
    none = MirrorPmosCC(ring=False, dummies="none", **lvt)
    assert rows.row_patterns == ["DDDDDDD", "DCABACD", "DDDDDDD"]
    assert ends.row_patterns == ["DCABACD"]
    assert none.row_patterns == ["CABAC"]
    assert (rows.dummy_count, ends.dummy_count, none.dummy_count) == (16, 2, 0)
    # a well pin on the metal1 frame where there are dummies; none where the shared well alone ties the bodies
    assert "NW" in rows.pins() and "NW" in ends.pins() and "NW" not in none.pins()
    for cell in (rows, ends, none):
        assert "sky130::nwell_draw" not in cell.body()
    assert "sky130::nwell_draw" in MirrorPmosCC(**lvt).body()


@pytest.mark.parametrize("dummies, words", [
    ("ends", r"^dummies: 'ends' with its own ring; allowed: rows"),
    ("none", r"^dummies: 'none' with its own ring; allowed: rows"),
    ("all", r"^dummies: 'all'; allowed: rows, ends, none"),
])
def test_mirror_dummies_refused_outside_their_range(dummies, words):
    with pytest.raises(ValueError, match=words):
        MirrorPmosCC(dummies=dummies)
    with pytest.raises(ValueError, match=r"^ring: 'no'; allowed: true"):
        MirrorPmosCC(ring="no")
