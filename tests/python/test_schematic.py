# ==============================================================================
# test_schematic.py : the LNA schematic, its netlist and its testbenches
# ==============================================================================

from pathlib import Path

import pytest

from analysis import design_point as dp
from analysis import netlist
from analysis import schematic

ROOT = Path(__file__).resolve().parents[2]
XSCHEM = ROOT / "xschem"
CASES = ROOT / "tests" / "cases" / "schematic"


@pytest.fixture(scope="module")
def design():
    return dp.load()[1]


@pytest.fixture(scope="module")
def netlists():
    """The committed schematics netlisted once by xschem, under build/."""
    folder = ROOT / "build" / "test" / "python" / "schematic_netlists"
    written = {}
    for name in ("lna", *(f"tb_{kind}" for kind in schematic.BENCHES)):
        written[name] = netlist.write(XSCHEM / f"{name}.sch", folder, name == "lna")
    return written


# ------------------------------------------------------------------------------
# Schematic against the design point
# ------------------------------------------------------------------------------

def test_committed_files_equal_generator(design, inputs):
    for name, text in schematic.files(design, inputs).items():
        assert (XSCHEM / name).read_text() == text, name


def test_schematic_holds_design_point(netlists, design):
    assert schematic.held(netlists["lna"], design) == []


def _changed(netlists, folder, name, edit):
    path = folder / f"{name}.spice"
    path.write_text(edit(netlists["lna"].read_text()))
    return path


def _drop_finger(text, cell):
    """The netlist with the last finger of a cell's subcircuit taken out."""
    lines = text.splitlines()
    start = lines.index(next(l for l in lines if l.startswith(f".subckt {cell} ")))
    end = lines.index(f".ends {cell}", start)
    last = max(i for i in range(start, end) if lines[i].startswith("XF"))
    return "\n".join(lines[:last] + lines[last + 1:]) + "\n"


def test_one_finger_fewer_fails(netlists, design, folder):
    cell = dp.fet_cell(design.m1)[0]
    path = _changed(netlists, folder, "finger", lambda text: _drop_finger(text, cell))
    assert schematic.held(path, design) == [
        f"XM1 ({dp.pocket_cell(design.m1)[0]}) has {design.m1.fingers - 1} fingers against "
        f"{design.m1.fingers} in the design point"]


def test_one_replica_finger_fewer_fails(netlists, design, folder):
    cell = dp.fet_cell(design.m2r)[0]
    path = _changed(netlists, folder, "replica", lambda text: _drop_finger(text, cell))
    assert schematic.held(path, design) == [
        f"XMR2 ({cell}) has 95 fingers against 96 in the design point"]


def test_halved_design_point_fails(netlists):
    _, _, halved = dp.load()
    faults = schematic.held(netlists["lna"], halved)
    assert f"XM1 is a {dp.pocket_cell(dp.load()[1].m1)[0]}, not a " \
        f"{dp.pocket_cell(halved.m1)[0]}" in faults


def test_changed_diffusion_fails(netlists, design, folder):
    path = _changed(netlists, folder, "diffusion",
                    lambda text: text.replace("as=0.57", "as=0.58", 1))
    faults = schematic.held(path, design)
    assert len(faults) == 1 and faults[0].endswith("differs from the netlist of its procedure")


def test_changed_resistor_length_fails(netlists, design, folder):
    cell = dp.resistor_cell(design.rl)[0]
    path = _changed(netlists, folder, "length",
                    lambda text: text.replace(f"res_high_po_1p41 l={design.rl.l:g}",
                                              "res_high_po_1p41 l=6.5", 1))
    assert schematic.held(path, design) == [
        f"XRL ({cell}) has l {design.rl.l:g} 6.5 against {design.rl.l:g} in the design point"]


def test_changed_decoupling_fails(netlists, design, folder):
    cell = dp.decap_cell(design.decouple_vcas)[0]
    path = _changed(netlists, folder, "decap",
                    lambda text: text.replace("XC12 TOP BOT", "*XC12 TOP BOT", 1))
    assert schematic.held(path, design) == [
        f"XCC ({cell}) has 11 units against 12 in the design point"]


def test_changed_mirror_cell_fails(netlists, design, folder):
    path = _changed(netlists, folder, "mirror",
                    lambda text: text.replace("XF2 OUT IN S B", "XF2 IN IN S B", 1))
    assert schematic.held(path, design) == [
        "mirror_n_w8p00_l8p00_r4 differs from the netlist of its procedure"]


def test_cell_on_wrong_net_fails(netlists, design, folder):
    path = _changed(netlists, folder, "net",
                    lambda text: text.replace("XM2 OUT vcas x VSS", "XM2 OUT VBIAS x VSS", 1))
    assert schematic.held(path, design) == ["XM2 is on OUT VBIAS x VSS"]


def test_extra_instance_fails(netlists, design, folder):
    cell = dp.decap_cell(design.decouple_vbias)[0]
    path = _changed(netlists, folder, "extra",
                    lambda text: text.replace(f"XCB VBIAS VSS {cell}",
                                              f"XCB VBIAS VSS {cell}\nXCD vcas VSS {cell}", 1))
    assert schematic.held(path, design) == ["XCD is not in the design point"]


def test_schematic_drawn_with_wires(design):
    """Every cell is placed apart, and the signal column is wired."""
    text = schematic.lna_schematic(design)
    places = [line.split()[2:4] for line in text.splitlines()
              if line.startswith("C {") and "name=X" in line]
    assert len(places) == len(schematic.cells(design)) == len(set(map(tuple, places)))
    wires = [line for line in text.splitlines() if line.startswith("N ")]
    for net in ("OUT", "x", "IN", "VBIAS", "xr"):
        assert any(f"lab={net}}}" in line for line in wires), net


def test_kit_devices_one_a_finger(netlists):
    read = netlist.read(netlists["lna"])
    for _, item in netlist.devices(read, "lna"):
        assert item.params.get("nf", "1") == "1"
        assert item.params.get("m", "1") == "1"
        assert item.params.get("mult", "1") == "1"


# ------------------------------------------------------------------------------
# Netlist checks
# ------------------------------------------------------------------------------

def test_committed_netlists_pass(netlists):
    for path in netlists.values():
        assert netlist.check(path) == [], path


def test_no_xhigh_po(netlists):
    assert "xhigh_po" not in netlists["lna"].read_text()
    assert netlist.check(CASES / "xhigh_po.spice") == [
        "XRL is a sky130_fd_pr__res_xhigh_po_1p41"]
    assert netlist.check(CASES / "xhigh_po_r_line.spice") == [
        "a res_xhigh_po is named in 'R1 OUT VDDA sky130_fd_pr__res_xhigh_po w=1.41 l=6.46'"]


def test_nf_needs_wnflag():
    assert netlist.check(CASES / "nf_without_wnflag.spice") == [
        "devices carry nf= and the deck does not set wnflag=1"]
    assert netlist.check(CASES / "nf_with_wnflag.spice") == []


def test_undefined_subcircuit():
    assert netlist.check(CASES / "undefined.spice") == ["xlna uses lna, which is not defined"]


@pytest.mark.parametrize("name", ["garbled.spice", "unclosed.spice", "no_such_file.spice"])
def test_unreadable_netlist_stops(name):
    with pytest.raises(netlist.NetlistError):
        netlist.check(CASES / name)


def test_missing_symbol_stops(folder):
    with pytest.raises(netlist.NetlistError, match="xschem stopped|IS MISSING"):
        netlist.write(CASES / "missing_symbol.sch", folder, True)


def test_missing_schematic_stops(folder):
    with pytest.raises(netlist.NetlistError, match="missing"):
        netlist.write(CASES / "no_such.sch", folder, True)


def test_picture_of_the_lna(folder):
    """The SVG picture shows the cells and the names of the critical nets."""
    path = netlist.picture(XSCHEM / "lna.sch", folder / "lna.svg")
    text = path.read_text()
    assert text.lstrip().startswith("<svg") or "<svg" in text[:400]
    for name in ("VCAS", "VBIAS", "OUT", "IREF"):
        assert name in text


def test_picture_with_missing_symbol_stops(folder):
    with pytest.raises(netlist.NetlistError, match="xschem stopped|IS MISSING"):
        netlist.picture(CASES / "missing_symbol.sch", folder / "missing.svg")
    assert not (folder / "missing.svg").exists()


def test_picture_of_missing_schematic_stops(folder):
    with pytest.raises(netlist.NetlistError, match="missing"):
        netlist.picture(CASES / "no_such.sch", folder / "none.svg")


def test_held_without_lna(design):
    assert schematic.held(CASES / "undefined.spice", design) == [
        f"{CASES / 'undefined.spice'} has no subcircuit lna"]


# ------------------------------------------------------------------------------
# Testbenches
# ------------------------------------------------------------------------------

def deck_lines(path):
    return netlist.logical_lines(Path(path).read_text())


@pytest.mark.parametrize("bench", [f"tb_{kind}" for kind in schematic.BENCHES])
def test_bench_deck(netlists, design, bench):
    lines = deck_lines(netlists[bench])
    read = netlist.read(netlists[bench])
    top = {item.name: item for item in read.top}
    assert top["xlna"].nodes == ["in", "vbias", "out", "iref", "vdda", "vddb", "vss"]
    if bench[3:] in schematic.SPEC_SOURCE:
        assert top["xsrc"].nodes == ["emf", "in", "vbias", "tap"]
        assert top["xsrc"].cell == "spec_source" and "xnet" not in top
        assert read.includes == [str(schematic.SOURCE_FILE)]
        assert float(top["xsrc"].params["cblock"]) == pytest.approx(design.c_block, rel=1e-9)
        assert "Iprobe 0 tap dc 0 ac 0" in lines
    else:
        assert top["xnet"].nodes == ["emf", "in", "vbias"] and top["xnet"].cell == "bench_network"
        assert read.includes == [str(dp.BENCH_NETWORK)] and "xsrc" not in top
        assert float(top["xnet"].params["ctune"]) == pytest.approx(design.c_tune, rel=1e-9)
    assert "bench_network" not in read.subcircuits and "spec_source" not in read.subcircuits
    assert "Vss vss 0 0" in lines
    assert "Cload out 0 2.5e-13 m=1" in lines
    assert "Ccouple out in 4e-15 m=1" in lines
    assert {"rshunt=1e12", "wnflag=1"} <= set(read.options)


def test_spec_source_benches_feed(netlists, inputs):
    for bench in ("tb_spec_ac", "tb_spec_noise"):
        top = {item.name: item for item in netlist.read(netlists[bench]).top}
        assert float(top["xsrc"].params["rbias"]) == inputs["parts"]["r_feed"]


@pytest.mark.parametrize("bench", ["tb_spec_ac", "tb_spec_noise"])
def test_spec_source_tuned_before_every_run(netlists, bench):
    lines = deck_lines(netlists[bench])
    runs = [i for i, line in enumerate(lines) if line.startswith(("ac ", "noise "))]
    tuned = lines.index("alter l.xsrc.lshunt = $&lshunt")
    assert lines[runs[0]].startswith("ac ") and runs[0] < tuned < runs[1]
    assert lines.index("alter iprobe ac = 1") < runs[0]
    assert tuned < lines.index("alter iprobe ac = 0") < runs[1]


def test_spec_ac_bench_prints_stage_gain_in_gain_run(netlists):
    lines = deck_lines(netlists["tb_spec_ac"])
    runs = [i for i, line in enumerate(lines) if line.startswith("ac ")]
    stage = lines.index("let stage_re = real(v(out) / v(in))")
    assert len(runs) == 3 and runs[1] < stage < runs[2]
    assert lines.index("alter iinject ac = 1") > stage
    assert "stage_re" not in " ".join(deck_lines(netlists["tb_ac"]))


def test_op_bench_stand_in_reference(netlists, design):
    lines = deck_lines(netlists["tb_op"])
    assert "B1 vddb iref I = {iref} * min(1, max(0, (v(vddb) - v(iref)) / 0.1)) m=1" in lines
    assert f".param iref = {design.iref:.9g}" in lines


def test_noise_bench_reads_coil_of_source(netlists):
    lines = deck_lines(netlists["tb_spec_noise"])
    nf = [line for line in lines if line.startswith("let nf_db = ")]
    assert schematic.coil_r(schematic.SOURCE_FILE) == 1.7
    assert len(nf) == 1 and nf[0].startswith("let nf_db = 10 * log10(1 + inoise_spectrum^2 / ")
    source = float(nf[0].split("/ ")[-1].rstrip(")"))
    assert source == pytest.approx(4 * 1.380649e-23 * 290 * 1.7, rel=1e-8)


def test_noise_bench_reads_coil_of_network(netlists):
    lines = deck_lines(netlists["tb_noise"])
    source = [line.split()[3] for line in lines if line.startswith("let source = ")]
    assert schematic.coil_r(dp.BENCH_NETWORK) == 1.7
    assert len(source) == 1 and float(source[0]) == pytest.approx(4 * 1.380649e-23 * 290 * 1.7,
                                                                  rel=1e-8)


@pytest.mark.parametrize("text, says", [
    ("Rcoil emf coil {rc} noisy=0\n", "gives Rcoil as {rc}"),
    (".param rc = 1.7x\nRcoil emf coil {rc} noisy=0\n", "gives Rcoil as {rc}"),
    ("Rcoil emf coil one noisy=0\n", "gives Rcoil as one"),
    ("Lcoil coil tank 56n\n", "has no Rcoil")])
def test_coil_r_garbled(folder, text, says):
    path = folder / "source.sp"
    path.write_text(text)
    with pytest.raises(schematic.SchematicError, match=says.replace("{", r"\{").replace("}", r"\}")):
        schematic.coil_r(path)


def test_startup_bench_ramps_both_supplies(netlists, design, inputs):
    lines = deck_lines(netlists["tb_startup"])
    for supply in ("Vdda vdda", "Vddb vddb"):
        assert f"{supply} 0 dc {{vdd}} pwl(0 0 1e-06 {{vdd}})" in lines
    assert "B1 vddb iref I = {iref} * min(1, max(0, (v(vddb) - v(iref)) / 0.1)) m=1" in lines
    assert f".param iref = {design.iref:.9g}" in lines
    span = [float(line.split()[2]) for line in lines if line.startswith("tran ")]
    gate_feed = inputs["parts"]["r_bias"] * design.c_block
    assert len(span) == 1 and span[0] >= 10 * gate_feed
    assert "wrdata startup.txt ibias_ma final_ma" in lines


def test_kick_bench_burst_and_floor_run(netlists, inputs):
    lines = deck_lines(netlists["tb_kick"])
    period = 1 / inputs["source"]["frequency"]
    burst = [line for line in lines if line.startswith("Bemf emf 0 V = {kick} * sin(")]
    assert len(burst) == 1 and burst[0].endswith(" * time) * u(2e-08 - time) m=1")
    assert ".param kick = 0.003" in lines
    assert "Vemf" not in " ".join(lines)
    runs = [line.split() for line in lines if line.startswith("tran ")]
    assert len(runs) == 2 and runs[0] == runs[1]
    step, stop, _, most = (float(word) for word in runs[0][1:])
    assert step == most == pytest.approx(period / 50)
    assert stop == pytest.approx(2e-6 + period)
    written = [line for line in lines if line.startswith("wrdata ")]
    assert written == ["wrdata kick_burst.txt dout", "wrdata kick_floor.txt dout"]
    between = lines[lines.index(written[0]):lines.index(written[1])]
    assert "alterparam kick = 0" in between and "reset" in between
    assert ".option reltol=1e-6 abstol=1e-15 vntol=1e-9 trtol=100" in lines


# ------------------------------------------------------------------------------
# The built cells against the design point
# ------------------------------------------------------------------------------

BUILT_LOG = ROOT / "build" / "layout.log"
BUILT_NETLISTS = ROOT / "build" / "netlist"


def test_built_cells_hold_design_point(design):
    assert schematic.unbuilt(design, BUILT_LOG, BUILT_NETLISTS) == []


def test_built_cells_one_finger_fewer(design):
    from dataclasses import replace
    changed = replace(design, m1=replace(design.m1, fingers=design.m1.fingers - 1))
    faults = schematic.unbuilt(changed, BUILT_LOG, BUILT_NETLISTS)
    assert faults[0] == f"XM1: {dp.pocket_cell(changed.m1)[0]} is not built"
    assert f"nf{design.m1.fingers - 1}" in faults[0]


def test_built_cells_resistor_length(design):
    from dataclasses import replace
    changed = replace(design, rl=replace(design.rl, l=round(design.rl.l + 0.1, 2)))
    faults = schematic.unbuilt(changed, BUILT_LOG, BUILT_NETLISTS)
    assert faults == [f"XRL: {dp.resistor_cell(changed.rl)[0]} is not built"]


def test_built_cells_without_netlist(design, folder):
    faults = schematic.unbuilt(design, BUILT_LOG, folder)
    assert len(faults) == len(schematic.cells(design))
    assert all("has no netlist" in fault for fault in faults)


@pytest.mark.parametrize("text", ["", "built: a b\nbuilt: c\n", "written: a b\n"],
                         ids=["empty", "twice", "no_built_line"])
def test_built_log_garbled_stops(design, folder, text):
    log = folder / "layout.log"
    log.write_text(text)
    with pytest.raises(schematic.SchematicError, match="built:"):
        schematic.unbuilt(design, log, BUILT_NETLISTS)


def test_built_log_missing_stops(design, folder):
    with pytest.raises(schematic.SchematicError, match="cannot read"):
        schematic.unbuilt(design, folder / "none.log", BUILT_NETLISTS)
