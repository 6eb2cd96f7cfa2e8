import re
import subprocess

import klayout.db as db
import pytest

from adlgen import driver, netlist, params, pcells, template
from adlgen.__main__ import main
from adlgen.driver import Driver, chain_sizes, closings, sizes, split, switches
from adlgen.schedule import BOTTOM_SLOT, PHASES, SLOTS, Schedule, digital_phases
from adlgen.slice import Slice
from adlgen.stage import RoomError, Rules
from conftest import ROOT

RAILS = {"VSS": 0, "VDD": 4}


@pytest.fixture(scope="module")
def built(kit):
    layout = db.Layout()
    layout.dbu = 0.001
    part = Driver(kit, params.check_driver(kit, dict(template.DRIVER_DEFAULTS)))
    top = part.create_layout(layout)
    return layout, top, part


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


# the switch table against the schedule

def test_every_phase_passes_one_closed_switch_to_its_scheduled_level_at_every_boundary():
    schedule = Schedule()
    table = {switch.name: switch for switch in switches()}
    for slot, names in closings().items():
        for phase in PHASES:
            through = [table[name] for name in names if phase in table[name].nets]
            assert len(through) == 1, (slot, phase, names)
            assert through[0].kind.level == schedule.quarter(phase, slot)


def test_closings_by_hand():
    # PH1, PH4, PH3 and PH2 sit at 0 in slots 0, 2, 4 and 6; into slot 1 PH1 rises from 0 and PH4
    # falls from Vdd/2 to meet at Vdd/4, while PH3 falls from Vdd and PH2 rises to meet at 3Vdd/4
    assert closings() == {0: ["M24", "V3", "Z1"], 1: ["Q14", "T23"], 2: ["M13", "V2", "Z4"], 3: ["Q34", "T12"],
                          4: ["M24", "V1", "Z3"], 5: ["Q23", "T14"], 6: ["M13", "V4", "Z2"], 7: ["Q12", "T34"]}


def test_each_switch_closes_once_a_period_but_the_shunts_twice():
    counts = {}
    for names in closings().values():
        for name in names:
            counts[name] = counts.get(name, 0) + 1
    assert len(counts) == 18
    assert {name: count for name, count in counts.items() if count != 1} == {"M13": 2, "M24": 2}


def test_eighteen_switches_of_the_planned_kinds_and_pairs():
    table = switches()
    kinds = [(switch.kind.letter, switch.device) for switch in table]
    assert kinds == [("Z", "n")] * 4 + [("Q", "n")] * 4 + [("M", "n")] * 2 + [("T", "p")] * 4 + [("V", "p")] * 4
    for switch in table:
        phases = [net for net in switch.nets if net in PHASES]
        if switch.kind.letter in "ZV":
            assert len(phases) == 1 and RAILS[switch.nets[1]] == switch.kind.level
            continue
        apart = (BOTTOM_SLOT[phases[0]] - BOTTOM_SLOT[phases[1]]) % SLOTS
        assert apart == (4 if switch.kind.letter == "M" else (2 if apart == 2 else 6)), switch.name
        assert (apart == 4) == (switch.kind.letter == "M")


# sizes

def test_widths_scale_from_w_with_the_papers_order(kit):
    table = {sized.switch.name: sized for sized in sizes(Rules(kit), 4.0)}
    widths = {letter: table[name].width for letter, name in (("Q", "Q12"), ("T", "T12"), ("M", "M13"),
                                                               ("Z", "Z1"), ("V", "V1"))}
    assert widths == {"Q": 4.0, "T": 10.0, "M": 26.0, "Z": 4.0, "V": 12.0}
    assert widths["T"] > widths["Q"] and widths["M"] > widths["Q"] and widths["V"] > widths["T"]
    # 52 um in 15 fingers of at most 3.57 is 15 of 3.465, rounded down to the grid
    doubled = {sized.switch.name: sized for sized in sizes(Rules(kit), 8.0)}
    assert (doubled["M13"].fingers, doubled["M13"].finger_w) == (15, 3.465) and doubled["V1"].width == 24.0


def test_fingers_split_below_the_widest_on_the_grid():
    assert split(8.0, 3.57) == (2.665, 3)
    assert split(3.57, 3.57) == (3.57, 1)
    assert split(3.575, 3.57) == (1.785, 2)
    # 0.3 um split in two would be off the grid: 0.15 each is on it, 0.0775 is not
    assert split(0.31, 0.2) == (0.155, 2)


def test_finger_limits_fit_the_widest_ring(kit):
    nmos, pmos = driver.finger_limits(Rules(kit))
    # 5.6 - 0.5 - 0.70 above, 0.5 + 0.33 below; 15.36 - 0.5 - 0.33 above, 7.2 + 0.5 + 0.70 below
    assert (nmos, pmos) == pytest.approx((3.57, 6.13))


@pytest.mark.parametrize("width, stages", [
    (4.0, (1,)), (11.995, (1,)), (12.0, (1, 4)), (47.995, (1, 4)), (48.0, (1, 4, 16)), (1.0, (1,)),
])
def test_chain_depth_follows_a_fanout_of_four(width, stages):
    # effort is the width over the unit inverter's 1.5 um; a second stage from 4 ** 1.5 = 8 (12 um),
    # a third from 4 ** 2.5 = 32 (48 um)
    assert chain_sizes(width) == stages


def test_a_switch_past_three_stages_is_refused():
    with pytest.raises(RoomError, match="4 chain stages"):
        chain_sizes(4 ** 3.5 * 1.5 + 1)


def test_a_small_switch_gets_one_small_inverter(kit):
    table = {sized.switch.name: sized for sized in sizes(Rules(kit), 4.0)}
    assert table["Q12"].chain == (1,) and table["Z1"].chain == (1,)
    assert table["M13"].chain == (1, 4) and table["V1"].chain == (1, 4)


@pytest.mark.parametrize("device, chain, high", [("n", (1,), False), ("n", (1, 4), True),
                                                 ("p", (1,), True), ("p", (1, 4), False)])
def test_control_sense_follows_chain_parity(device, chain, high):
    switch = next(switch for switch in switches() if switch.device == device)
    assert driver.Sized(switch, 1.0, 1, chain).active_high == high


# parameters

def test_driver_limits_are_taken(kit):
    for ring in ("0.3u", "1.0u"):
        for w in ("0.3u", "12u"):
            assert params.check_driver(kit, {"ring": ring, "w": w}) == {"ring": float(ring[:-1]), "w": float(w[:-1])}


@pytest.mark.parametrize("values, message", [
    ({"ring": "0.29u", "w": "4u"}, "ring: 0.29u is below the least value 0.3"),
    ({"ring": "1.01u", "w": "4u"}, "ring: 1.01u is above the template's room 1"),
    ({"ring": "0.6u", "w": "0.295u"}, "w: 0.295u is below the least value 0.3"),
    ({"ring": "0.6u", "w": "12.005u"}, "w: 12.005u is above the template's room 12"),
    ({"ring": "0.6u", "w": "4um"}, "w: '4um' is not a number with a unit"),
    ({"ring": "0.6u", "w": "four"}, "w: 'four' is not a number with a unit"),
    ({"ring": "0.6u", "w": "4.0025u"}, "w: 4.0025u is off the 0.005 um grid"),
    ({"ring": "0.6u", "w": 4}, "w: expected a string"),
    ({"ring": "0.6u"}, "missing parameter: w"),
    ({"ring": "0.6u", "w": "4u", "spacing": "1u"}, "unknown parameter: spacing"),
])
def test_driver_parameters_past_their_limits_or_garbled_are_refused(kit, values, message):
    with pytest.raises(params.ParameterError, match=f"^{re.escape(message)}"):
        params.check_driver(kit, values)


def test_driver_pcell_draws_nothing_for_a_bad_parameter():
    pcells.register()
    layout = db.Layout()
    cell = layout.create_cell("adl_driver", pcells.LIBRARY, {"w": "12.5u"})
    assert sum(cell.shapes(index).size() for index in layout.layer_indexes()) == 0


def test_driver_pcell_draws_the_built_driver(kit, built):
    layout, top, _ = built
    pcells.register()
    placed = db.Layout()
    placed.dbu = 0.001
    cell = placed.create_cell("adl_driver", pcells.LIBRARY, dict(template.DRIVER_DEFAULTS))
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        mine = db.Region(top.begin_shapes_rec(index))
        theirs = db.Region(cell.begin_shapes_rec(placed.layer(info)))
        assert (mine ^ theirs).is_empty(), info


def test_command_line_writes_no_driver_for_a_bad_parameter(tmp_path, capsys):
    assert main(["driver", "--out", str(tmp_path), "--w", "13u"]) == 1
    assert "w: 13u is above the template's room" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


# the schematic and the views

def devices(text):
    """The devices of a SPICE text, subcircuits expanded, as sorted (model, gate, channel ends,
    body, w, l) entries, one for each finger; a finger count may be written as m."""
    text = re.sub(r"\n\+", " ", text)
    subcircuits, top = {}, None
    for block in re.findall(r"(?ims)^\.subckt\s+(.*?)^\.ends", text):
        header, *body = block.strip().splitlines()
        name, *ports = header.split()
        subcircuits[name] = (ports, [line.split() for line in body if line.strip() and not line.startswith("*")])
        top = name

    def expand(name, nets, path):
        ports, lines = subcircuits[name]
        names = dict(zip(ports, nets))
        found = []
        for words in lines:
            local = [names.get(word, f"{path}{word}") for word in words[1:]]
            if words[0][0].lower() == "x" and words[-1] in subcircuits:
                found += expand(words[-1], local[:-1], f"{path}{words[0]}.")
                continue
            drain, gate, source, body = local[:4]
            settings = dict(word.split("=") for word in words[6:])
            entry = (words[5], gate, tuple(sorted((drain, source))), body, settings["w"], settings["l"])
            found += [entry] * int(settings["m"])
        return found

    ports, _ = subcircuits[top]
    return sorted(expand(top, ports, ""))


def test_hand_written_schematic_has_the_netlisters_devices(kit):
    written = netlist.driver(kit, dict(template.DRIVER_DEFAULTS))
    committed = (ROOT / "cells" / "adl_driver.spice").read_text()
    # inner nets of the chains are named apart in the two; compare them by the switch they feed
    rename = lambda entries: sorted((model, re.sub(r"^(xc\w+?)[ab]?\.|_1$", "", gate), ends, body, w, l)
                                    for model, gate, ends, body, w, l in entries)
    assert rename(devices(committed)) == rename(devices(written))
    header = committed.split(".subckt adl_driver", 1)[1].replace("\n+", " ").split("\n")[0].split()
    assert tuple(header) == driver.ports()


def test_the_comparison_sees_swapped_phases(kit, tmp_path):
    patched = tmp_path / "cells"
    patched.mkdir()
    (patched / "adl_driver.spice").write_text((ROOT / "cells" / "adl_driver.spice").read_text())
    subprocess.run(["patch", "-s", "-p1", "-i", str(ROOT / "tests" / "faults" / "phases_swapped.patch")],
                   cwd=tmp_path, check=True)
    assert devices((patched / "adl_driver.spice").read_text()) != devices((ROOT / "cells" / "adl_driver.spice").read_text())


def test_lef_pins_follow_the_schematic_port_order():
    text = (ROOT / "lef" / "adl_driver.lef").read_text()
    pins = [line.split()[1] for line in text.splitlines() if line.strip().startswith("PIN ")]
    assert tuple(pins) == driver.ports()


def test_verilog_model_follows_the_rail_steps_of_the_schedule(tmp_path, built):
    """Each control is held at its closing level through its slot and at the other level
    otherwise; at each even slot the model's phases read as digital_phases gives them."""
    _, _, part = built
    sense = {sized.switch.control: sized.active_high for sized in part.sized}
    closed = closings()
    lines = ["`timescale 1ns/1ps", "module bench;", f"reg {', '.join(sense)};", "wire PH1, PH2, PH3, PH4;",
             "adl_driver dut(" + ", ".join(f".{name}({name})" for name in [*sense, *PHASES]) + ");",
             "initial begin"]
    for period in range(2):
        for slot in range(SLOTS):
            for control, high in sense.items():
                active = control[2:] in closed[slot]
                lines.append(f"{control} = {int(active == high)};")
            lines.append('#10 $display("PH %b%b%b%b", PH1, PH2, PH3, PH4);')
    lines += ["$finish;", "end", "endmodule"]
    (tmp_path / "bench.v").write_text("\n".join(lines) + "\n")
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "bench.vvp"), str(tmp_path / "bench.v"),
                    str(ROOT / "cells" / "adl_driver.v")], check=True)
    shown = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True, check=True)
    values = [line.split()[1] for line in shown.stdout.splitlines() if line.startswith("PH ")]
    assert len(values) == 2 * SLOTS
    expected = digital_phases()
    for slot in range(0, SLOTS, 2):
        assert values[SLOTS + slot] == "".join(str(expected[phase][slot // 2]) for phase in PHASES), slot


# the layout

def test_driver_is_a_whole_number_of_stage_pitches(built):
    _, _, part = built
    assert part.pitch / template.STAGE_PITCH == pytest.approx(round(part.pitch / template.STAGE_PITCH))


def test_tracks_run_across_at_the_slice_heights(kit, built):
    layout, top, part = built
    tracks = region(layout, top, kit.layer("Metal3", "drawing"))
    half = template.TRACK_WIDTH / 2
    expected = sorted((0, round((template.track_y(phase) - half) * 1000), round(part.pitch * 1000),
                       round((template.track_y(phase) + half) * 1000)) for phase in template.TRACKS)
    assert sorted((box.left, box.bottom, box.right, box.top) for box in (p.bbox() for p in tracks.each())) == expected


def test_every_phase_tap_sits_on_its_own_track(kit, built):
    layout, top, part = built
    taps = [(phase, x) for unit in part.units for phase, x in unit["taps"]]
    # every column of a switch between phases, and every other one, from the first, of a switch to a rail
    assert len(taps) == sum(sized.fingers + 1 if sized.switch.kind.letter in "QMT" else sized.fingers // 2 + 1
                            for sized in part.sized)
    vias = region(layout, top, kit.layer("Via2", "drawing"))
    centres = sorted((box.center().x, box.center().y) for box in (p.bbox() for p in vias.each()))
    assert centres == sorted((round(x * 1000), round(template.track_y(phase) * 1000)) for phase, x in taps)


def test_every_control_and_gate_net_is_labelled_on_its_metal(kit, built):
    layout, top, part = built
    metal2 = layout.layer(*kit.layer("Metal2", "drawing"))
    labels = {}
    for shape in top.shapes(layout.layer(*kit.layer("Metal2", "text"))).each():
        labels[shape.text.string] = db.Point(shape.text.trans.disp.x, shape.text.trans.disp.y)
    for sized in part.sized:
        for net in (sized.switch.control, sized.switch.gate):
            point = labels[net]
            under = [net_name for layer, box, net_name in part.metal() if layer == "Metal2" and box.contains(point)]
            assert under and set(under) == {net}, net
    assert db.Region(top.begin_shapes_rec(metal2)).merged().count() > 0


def test_its_right_edge_is_a_slices(kit, built):
    """The ring, its taps and the NWell at the driver's right edge are those at a slice's right edge,
    so the driver abuts an array's left end as slices abut each other (DR7)."""
    layout, top, part = built
    slice_layout = db.Layout()
    slice_layout.dbu = 0.001
    slice_cell = Slice(kit, params.check_stage(kit, dict(template.DEFAULTS))).create_layout(slice_layout)
    # half the ring and its pSD inside the edge, the NWell's reach outside
    inside, outside = 330, 1000
    height = round(template.HEIGHT * 1000)
    for name in ("Activ", "pSD", "Cont", "Metal1", "NWell"):
        layer = kit.layer(name, "drawing")
        window = db.Region(db.Box(-inside, -outside, outside, height + outside))
        mine = region(layout, top, layer).moved(-round(part.pitch * 1000), 0) & window
        theirs = region(slice_layout, slice_cell, layer).moved(-round(template.SLICE_PITCH * 1000), 0) & window
        assert not mine.is_empty() and (mine ^ theirs).is_empty(), name


def test_shunt_gates_have_one_contact_each(kit, built):
    """The Vdd/2 shunts' gates are reached by exactly one poly contact each, the one that the
    vdd2_shunt_contact fault removes."""
    layout, top, part = built
    contacts = region(layout, top, kit.layer("Cont", "drawing"))
    for unit in part.units:
        if unit["sized"].switch.kind.letter != "M":
            continue
        x = round(unit["gate_x"] * 1000)
        # inside the NMOS ring, clear of its tap contacts
        column = db.Region(db.Box(x - 150, 400, x + 150, 5200))
        assert (contacts & column).count() == 1


def test_the_documents_switch_table_is_the_generators(kit):
    sized = sizes(Rules(kit), params.check_driver(kit, dict(template.DRIVER_DEFAULTS))["w"])
    assert (ROOT / "doc" / "driver_switches.rst").read_text() == driver.table(sized, kit.rule("Gat_a"))


def test_the_driver_variants_folder_holds_what_driver_variants_toml_checks(tmp_path, monkeypatch):
    import tomllib

    monkeypatch.chdir(tmp_path)
    cases = str(ROOT / "tests" / "cases" / "driver_sets.toml")
    assert main(["driver-variants", "--out", "build/driver_variants", "--cases", cases, "--config", "drivers.toml"]) == 0
    assert (tmp_path / "drivers.toml").read_text() == (ROOT / "signoff" / "driver_variants.toml").read_text()
    config = tomllib.loads((ROOT / "signoff" / "driver_variants.toml").read_text())
    variants = ["ring_least_w_least", "ring_least_w_greatest", "ring_widest_w_least", "ring_widest_w_greatest"]
    assert config["library"]["cells"] == [f"adl_driver_{name}" for name in variants + [f"drawn{index}" for index in range(1, 7)]]
    for name in config["library"]["cells"]:
        assert (tmp_path / "build" / "driver_variants" / "gds" / f"{name}.gds").is_file()
        schematic = tmp_path / "build" / "driver_variants" / "cells" / f"{name}.spice"
        assert schematic.read_text().startswith(f".subckt {name} ")