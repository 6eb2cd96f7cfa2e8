import re
import tomllib

import pytest

from adlgen import block, driver
from benches import register, sim, stageenergy
from benches.driver import Drive, DriveError
from benches.register import (GATE_FF_PER_UM, Register, bench, deck_body, energies, gate_energy_by_hand, main,
                             switched_capacitance)
from benches.driver import STEP_NAMES
from adlgen.schedule import PHASES, SLOTS, Schedule, meetings
from adlgen.stage import Rules
from conftest import ROOT

CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def sized(kit):
    return driver.sizes(Rules(kit), 4.0)


@pytest.fixture(scope="module")
def design(sized):
    return bench(sized, 4)


# the description

def test_the_run_carries_the_zero_and_the_first_one_after_it_out_of_the_last_slice(design):
    chain = design.chain
    assert chain.stages == 64 and chain.pattern == [1]
    assert chain.data(chain.zero_item) == 0 and chain.data(chain.zero_item + 1) == 1
    last = chain.stages - 1
    assert chain.judged_items() == [2, 3, 4, 5]
    assert chain.sample_ns(last, chain.zero_item + 1) < design.drive.stop_ns()
    assert design.drive.periods == chain.items + 1


def test_the_window_run_judges_the_chain_benches_pattern_after_the_zero(sized):
    from adlgen.schedule import pattern
    window = bench(sized, 4, Schedule(period_ns=1e3 / 85), register.step_at(85), data="pattern")
    chain = window.chain
    assert chain.pattern == pattern()
    assert chain.judged_items() == list(range(2, chain.zero_item + len(pattern()) + 1))
    # the energy is still read before the 0 enters
    assert window.energy_periods() == [2, 3]
    assert window.drive.periods == chain.items + 1


def test_the_register_benches_take_d_from_the_kits_inverter(design, sized):
    for one in (design, bench(sized, 4, data="pattern"), bench(sized, 4, data="alternating")):
        lines = one.stimulus().splitlines()
        assert one.chain.source == "inverter"
        assert "xdin din dinb vddin 0 sg13g2_inv_1" in lines
        assert any(line.startswith(".include ") and line.endswith("sg13g2_stdcell.spice") for line in lines)
        assert not any(line.startswith("vdin ") for line in lines)


def test_a_chain_whose_pattern_does_not_match_its_data_is_refused(design):
    from benches.chain import Chain
    chain = design.chain
    for pattern, data in (([], "ones"), ([1], "pattern"), ([1, 0], "ones")):
        other = Chain(stages=chain.stages, probes=chain.probes, pattern=pattern, source=chain.source,
                      step_ns=chain.step_ns)
        drive = Drive("register", schedule=other.schedule, periods=other.items + 1, senses=design.drive.senses)
        with pytest.raises(DriveError, match="does not match"):
            Register(4, drive, other, design.chain_stages, data=data)


def register_waves(chain, wrong):
    """Ideal waveforms of the register's chain (tests/cases/chain_waves.py), with the stages and
    items of wrong holding where they must evaluate."""
    from cases.chain_waves import case_waves
    times, values = case_waves(chain, {"wrong": wrong})
    return {node: (times, volts) for node, volts in values.items()}


def test_a_lost_first_one_after_the_zero_is_counted(design):
    """A stage that holds where it must evaluate the first 1 after the single 0: one error, none
    where every stage is right, and none on the former bench, which did not judge that item."""
    from benches import chain as chain_module
    from benches.chain import Chain
    chain = design.chain
    after = chain.zero_item + 1
    assert chain_module.measure(chain, register_waves(chain, {}), 1.2, ideal_phases=False)["errors"] == 0
    lost = register_waves(chain, {6: [after]})
    assert chain_module.measure(chain, lost, 1.2, ideal_phases=False)["errors"] == 1
    # the bench as it was, with nothing after the 0, reads the same waveforms as right
    former = Chain(stages=chain.stages, probes=chain.probes, pattern=[], source=chain.source, step_ns=chain.step_ns)
    assert former.judged_items() == [2, 3, 4]
    assert chain_module.measure(former, lost, 1.2, ideal_phases=False)["errors"] == 0


def test_the_fast_case_is_the_bench_at_85_mhz_with_its_own_deck(tmp_path, sized):
    fast = bench(sized, 4, Schedule(period_ns=1e3 / register.FAST_MHZ), register.step_at(register.FAST_MHZ))
    register.write_bench(tmp_path, fast, name=register.FAST_BENCH)
    deck = (tmp_path / f"{register.FAST_BENCH}.sp").read_text()
    assert deck.splitlines()[0].endswith("at 85 MHz (written by python -m benches build from register.sp; do not edit)")
    assert ".include $ROOT/build/benches/register_85mhz_stimulus.inc" in deck
    assert "register_stimulus.inc" not in deck
    assert deck.split("\n", 1)[1].replace("register_85mhz_", "register_") == register.DECK.read_text().split("\n", 1)[1]
    assert fast.chain.step_ns == pytest.approx(0.1 * 50 / 85)
    assert register.step_at(0.1) == register.MAX_STEP_NS


def test_a_deck_without_the_stimulus_include_is_refused(tmp_path, design):
    deck = tmp_path / "register.sp"
    deck.write_text("title\n.include elsewhere.inc\n.end\n")
    with pytest.raises(DriveError, match="one include"):
        register.deck_for(register.FAST_BENCH, design, deck)


def test_energy_is_read_from_settled_periods_before_the_zero(design):
    # the phases settle in the first period and the first stage evaluates the 0 in period 4
    assert design.zero_period() == 4
    assert design.energy_periods() == [2, 3]
    assert design.energy_slots() == list(range(2 * SLOTS, 4 * SLOTS))


def test_further_arrays_are_one_instance_or_separate_ones(design):
    together = [line for line in deck_body(design).splitlines() if line.startswith("xmore")]
    apart = [line for line in deck_body(design, separate=True).splitlines() if line.startswith("xmore")]
    assert len(together) == 1 and together[0].endswith("m={further}")
    assert [line.split()[0] for line in apart] == ["xmore1", "xmore2", "xmore3"]
    assert len({line.split()[2] for line in apart}) == 3
    assert ".param further=3" in design.stimulus()


def test_the_open_driver_keeps_every_switch_open(design):
    lines = [line for line in design.stimulus().splitlines() if line.startswith("vself_c_")]
    senses = design.drive.senses
    assert len(lines) == 18
    for line in lines:
        name = line.split()[0][len("vself_c_"):].upper()
        assert line.endswith("{vdd*0}" if senses[name] else "{vdd*1}")


def test_a_settled_period_must_come_before_the_zero(design):
    with pytest.raises(DriveError, match="settled_from"):
        Register(4, design.drive, design.chain, design.chain_stages, settled_from=4)
    assert Register(4, design.drive, design.chain, design.chain_stages, settled_from=3).energy_periods() == [3]


@pytest.mark.parametrize("arrays", [0, 2.5])
def test_a_bad_array_count_is_refused(design, arrays):
    with pytest.raises(DriveError, match="arrays"):
        Register(arrays, design.drive, design.chain, design.chain_stages)


def test_the_description_survives_its_saved_form(design):
    assert Register.from_json(design.to_json()) == design
    with pytest.raises(DriveError, match="garbled"):
        Register.from_json('{"arrays": 4}')


# the energy split, on made-up currents

def made_up_currents(design):
    """Every phase takes 50 fC into the arrays at 1.2 V and gives 20 fC back at 0.3 V through its
    ammeter, takes 10 fC into the open driver in its top slot, the arrays' own VDD gives 1 uA
    throughout, and VDD gives 1 mA for 1 ns a period; the controls give nothing."""
    drive, schedule = design.drive, design.drive.schedule
    times = [index * 0.01 for index in range(int(drive.stop_ns() / 0.01) + 1)]
    columns = {column: [0.0] * len(times) for column in design.columns()}
    columns["i(vvdda)"] = [-1e-6] * len(times)
    for phase in PHASES:
        top = next(slot for slot in range(SLOTS) if schedule.quarter(phase, slot) == 4)
        low = next(slot for slot in range(SLOTS) if schedule.quarter(phase, slot) == 1)
        for period in range(drive.periods):
            given = drive.boundary_ns(period * SLOTS + top) + 0.5
            back = drive.boundary_ns(period * SLOTS + low) + 0.5
            for index, time in enumerate(times):
                if given <= time < given + 1.0:
                    columns[f"v({phase.lower()})"][index] = 1.2
                    columns[f"i(vam_{phase.lower()})"][index] = 50e-6
                    columns[f"i(vself_{phase.lower()})"][index] = -10e-6
                elif back <= time < back + 1.0:
                    columns[f"v({phase.lower()})"][index] = 0.3
                    columns[f"i(vam_{phase.lower()})"][index] = -20e-6
    for period in range(drive.periods):
        start = period * schedule.period_ns + 1.0
        for index, time in enumerate(times):
            if start <= time < start + 1.0:
                columns["i(vvdd)"][index] = -1e-3
    return times, columns


def test_the_phase_part_is_the_top_slots_charge_and_the_rest_is_gate_drive(design):
    """Each phase takes 50 fC into the arrays and 10 fC into the driver in its top slot, so the
    phases take 4 x 60 fC x 1.2 V = 288 fJ a period from VDD; VDD gives 1 mA for 1 ns a period, 1.2
    pJ, and the controls nothing, which leaves 912 fJ of gate drive."""
    phase_fj, gate_fj = energies(design, made_up_currents(design), 1.2)
    assert phase_fj == pytest.approx(288.0, rel=0.02)
    assert gate_fj == pytest.approx(912.0, rel=0.02)


# the gate drive by hand

def made_up_netlist(stages, wiring_ff):
    """A driver netlist with each chain drawn as unit inverters, 2 um switches and wiring_ff on
    every chain net."""
    lines = [".subckt adl_driver " + " ".join(driver.ports())]
    count = 0
    for switch in driver.switches():
        nets = register.chain_nets(switch, stages[switch.name])
        for net_in, net_out in zip(nets, nets[1:]):
            lines.append(f"X{count} {net_out} {net_in} VSS VSS sg13_lv_nmos w=0.5u l=0.13u")
            lines.append(f"X{count + 1} {net_out} {net_in} VDD VDD sg13_lv_pmos w=1u l=0.13u")
            count += 2
        model = "sg13_lv_nmos" if switch.device == "n" else "sg13_lv_pmos"
        lines.append(f"X{count} {switch.nets[0]} {nets[-1]} {switch.nets[1]} VSS {model} w=2u l=0.13u")
        count += 1
        for net in nets:
            lines.append(f"C{count} {net.lower()} VSS {wiring_ff}f")
            count += 1
    return "\n".join(lines + [".ends"]) + "\n"


def test_the_switched_capacitance_counts_wiring_and_gates(design):
    text = made_up_netlist(design.chain_stages, 2.0)
    found = switched_capacitance(text, design.chain_stages)
    unit = GATE_FF_PER_UM["n"] * 0.5 + GATE_FF_PER_UM["p"] * 1.0
    for switch in driver.switches():
        stages = design.chain_stages[switch.name]
        gate = GATE_FF_PER_UM[switch.device] * 2.0
        assert found[switch.name] == pytest.approx(2.0 * (stages + 1) + unit * stages + gate), switch.name


def test_the_vdd2_shunts_are_counted_twice_a_period(design):
    ones = {name: 1 for name in design.chain_stages}
    text = made_up_netlist(ones, 0.0)
    capacitance = switched_capacitance(text, ones)
    expected = sum(farads * (2 if name.startswith("M") else 1) for name, farads in capacitance.items()) * 1.44
    assert gate_energy_by_hand(text, ones, 1.2) == pytest.approx(expected)
    assert sum(1 for name in ones if name.startswith("M")) == 2


def test_a_netlist_without_a_chain_net_fails(design):
    text = re.sub("g_m13", "g_x13", made_up_netlist(design.chain_stages, 1.0), flags=re.IGNORECASE)
    with pytest.raises(DriveError, match="no net g_m13"):
        switched_capacitance(text, design.chain_stages)


def test_a_netlist_without_the_driver_fails(design):
    with pytest.raises(DriveError, match="no whole subcircuit"):
        switched_capacitance(".subckt other a b\n.ends\n", design.chain_stages)


@pytest.mark.parametrize("device", ["n", "p"])
def test_the_gate_capacitance_a_micron_is_the_models(tmp_path, device):
    """A second simulation of GATE_FF_PER_UM: the charge that a 10 um gate at the least length takes
    from the rail that its device switches from to the other one, at tt, to 3%."""
    model, rail, other = ("sg13_lv_nmos", "0", "{vdd}") if device == "n" else ("sg13_lv_pmos", "{vdd}", "0")
    body = "\n".join([
        "vdd vdd 0 {vdd}",
        f"vg g 0 pwl(0 {rail} 12n {other})",
        f"XM {'0' if device == 'n' else 'vdd'} g {'0' if device == 'n' else 'vdd'} {'0' if device == 'n' else 'vdd'} "
        f"{model} w=10u l=0.13u ng=1 m=1",
        ".control",
        "tran 0.01n 12n",
        "meas tran charge integ i(vg) from=0 to=12n",
        ".endc",
    ])
    log = sim.run(tmp_path, "gate", body, sim.CORNERS["tt"])
    charge = abs(float(re.search(r"(?m)^charge\s*=\s*(\S+)", log)[1]))
    assert charge / 1.2 * 1e15 / 10 == pytest.approx(GATE_FF_PER_UM[device], rel=0.03)


# the command

def test_the_command_fails_without_its_waveforms(tmp_path, design, capsys):
    register.write_bench(tmp_path, design)
    assert main(["measure", str(tmp_path / "none.dat"), "--bench", str(tmp_path / "register.json"),
                 "--vdd", "1.2"]) == 1
    assert "no waveform file" in capsys.readouterr().err


def test_the_command_fails_without_its_netlist(tmp_path, design, capsys):
    register.write_bench(tmp_path, design)
    (tmp_path / "register.dat").write_text("time " + " ".join(design.columns()) + "\n")
    assert main(["measure", str(tmp_path / "register.dat"), "--bench", str(tmp_path / "register.json"),
                 "--vdd", "1.2", "--netlist", str(tmp_path / "none.spice")]) == 1
    assert "register:" in capsys.readouterr().err


# the register load's levels against charge sharing

LEVELS = CASES / "register_levels_tt.toml"


def shared_levels(case, step_of):
    """Each adjacent and opposing meeting of the recorded settled period by charge sharing: the two
    phases' charges before the step over their capacitances at that step, the arrays' and the
    driver's own. step_of gives the step whose capacitance a phase takes, so that rising and
    falling can be swapped."""
    schedule = Schedule()
    slots = sorted(int(name.split("_")[1]) for name in case["levels_v"])
    found = []
    for slot in slots[1:]:
        before, after = case["levels_v"][f"slot_{slot - 1}"], case["levels_v"][f"slot_{slot}"]
        for quarter, phases in meetings(schedule)[slot % SLOTS].items():
            if quarter in (0, 4):
                continue
            charge = capacitance = 0.0
            for phase in phases:
                step = (schedule.quarter(phase, (slot - 1) % SLOTS), schedule.quarter(phase, slot % SLOTS))
                name = f"{phase.lower()}_{STEP_NAMES[step_of(step)]}"
                farads = case["arrays"] * case["array_ff"][name] + case["driver_ff"][name]
                charge += farads * before[PHASES.index(phase)]
                capacitance += farads
            found.append((slot, phases, charge / capacitance, [after[PHASES.index(phase)] for phase in phases]))
    return found


def test_the_register_levels_follow_charge_sharing_of_the_rising_and_falling_loads():
    """The recorded register levels (register bench, tt) against charge sharing with each phase's
    own capacitance at its step, the arrays' on the ideal staircase and the driver's own. The
    steps are taken as linear, which they are not, so the calculation misses by 44 mV on the mean
    and 116 mV at worst; with the rising and falling capacitances swapped it misses by 170 mV on the
    mean, so a swapped edge shows."""
    case = tomllib.loads(LEVELS.read_text())

    def errors(step_of):
        return [abs(level - predicted) for _, _, predicted, levels in shared_levels(case, step_of) for level in levels]

    straight = errors(lambda step: step)
    swapped = errors(lambda step: (step[1], step[0]))
    assert len(straight) == 24
    assert sum(straight) / len(straight) < 0.050
    assert max(straight) < 0.120
    assert sum(swapped) / len(swapped) > 0.100


# the energy table's figures, on made-up currents and waves

def spec_row(name):
    rows = tomllib.loads((ROOT / "signoff/adl.toml").read_text())["spec"]
    return next(row for row in rows if row["name"] == name)


def test_the_three_parts_add_up_to_a_hand_sum(design):
    """By hand, a period: the arrays take 4 x (50 fC x 1.2 V - 20 fC x 0.3 V) = 216 fJ through the
    ammeters and 1.2 V x 1 uA x 20 ns = 24 fJ from their VDD, 240 fJ in all; the phases take
    4 x 60 fC x 1.2 V = 288 fJ from VDD, so the phase drive is 288 - 216 = 72 fJ; VDD gives 1.2 pJ,
    so the gate drive is 912 fJ. The whole, 1224 fJ, is 1.2 pJ plus the arrays' 24 fJ."""
    split = register.parts(design, made_up_currents(design), 1.2)
    assert split["cells"] == pytest.approx(240.0, rel=0.02)
    assert split["phase_drive"] == pytest.approx(72.0, rel=0.05)
    assert split["gate_drive"] == pytest.approx(912.0, rel=0.02)
    assert sum(split.values()) == pytest.approx(1224.0, rel=0.01)


def test_a_bit_is_four_stages_and_a_c2mos_bit_two_latches(design):
    """DR9: the ADL figure a bit is four times the figure a stage; c2mos_sr's bits are two latches
    each, so its figure a bit will be twice its figure a latch."""
    figures = register.energy_figures(design, {"cells": 240.0, "phase_drive": 72.0, "gate_drive": 912.0},
                                      1224e-15 * len(design.energy_periods()))
    assert design.bits() == 64 and design.stages() == 256
    assert figures["bits"] == 64
    assert figures["energy_fj_per_bit"] == pytest.approx(1224.0 / 64)
    assert figures["energy_fj_per_bit"] == pytest.approx(4 * figures["energy_fj_per_stage"])
    assert figures["cells_fj_per_bit"] + figures["phase_drive_fj_per_bit"] + figures["gate_drive_fj_per_bit"] == \
        pytest.approx(figures["energy_fj_per_bit"])
    netlist = block.read_verilog(ROOT / "flow/c2mos_sr/c2mos_sr.v")
    latches = [one for one in netlist.instances.values() if one.cell.startswith("c2mos_lat")]
    assert len(latches) == 2 * block.BITS == 32


@pytest.mark.parametrize("side, inside", [("min", True), ("min", False), ("max", True), ("max", False)])
def test_the_whole_check_holds_just_inside_its_bound_and_misses_just_past_it(design, side, inside):
    """ngspice's whole against the parts' sum, 1224 fJ a period: just inside each end of the bound
    in signoff/adl.toml the row passes, and just past it the row fails."""
    row = spec_row("whole_energy")
    bound = row[side]
    ratio = bound * (1 + (1e-5 if (side == "min") == inside else -1e-5))
    whole_j = 1224e-15 * ratio * len(design.energy_periods())
    found = register.energy_figures(design, {"cells": 240.0, "phase_drive": 72.0, "gate_drive": 912.0},
                                    whole_j)["whole_energy_ratio"]
    assert found == pytest.approx(ratio, rel=1e-9)
    assert (row["min"] <= found <= row["max"]) == inside


def square(times, period, rise_at, fall_at, missing=None):
    """A stage output that rises at rise_at and falls at fall_at in each period, 0 V to 1.2 V, except
    in the period missing."""
    volts = []
    for time in times:
        period_index, offset = divmod(time, period)
        high = rise_at <= offset < fall_at and period_index != missing
        volts.append(1.2 if high else 0.0)
    return volts


def swinging(design, missing=None):
    times = [index * 0.05 for index in range(int(design.drive.stop_ns() / 0.05) + 1)]
    columns = {column: [0.0] * len(times) for column in design.columns()}
    for number, probe in enumerate(design.chain.probes):
        columns[f"v({probe})"] = square(times, design.drive.schedule.period_ns, 1.3 + number % 8, 12.7,
                                        missing if number == 17 else None)
    return times, columns


def test_every_stage_swinging_every_period_is_activity_1(design):
    share, transitions, missed = register.activity(design, swinging(design), 1.2)
    assert (share, missed) == (1.0, 0)
    assert transitions == 2 * 64 * len(design.energy_periods())
    assert missed <= spec_row("driven_activity")["max"]


def test_one_stage_missing_one_swing_fails_the_activity_row(design):
    share, transitions, missed = register.activity(design, swinging(design, missing=design.energy_periods()[-1]), 1.2)
    assert transitions < 2 * 64 * len(design.energy_periods())
    assert share < 1.0
    assert missed == 1
    assert missed > spec_row("driven_activity")["max"]


def test_alternating_swings_are_activity_one_half(design):
    """A stage that falls in one judged period and rises in the next, as with alternating data:
    half the crossings of all ones, and no window with both."""
    times = [index * 0.05 for index in range(int(design.drive.stop_ns() / 0.05) + 1)]
    columns = {column: [0.0] * len(times) for column in design.columns()}
    period = design.drive.schedule.period_ns
    for number, probe in enumerate(design.chain.probes):
        offset = design.chain.sample_ns(number, 0) % period
        columns[f"v({probe})"] = [1.2 if ((time - offset - period / 2) // period) % 2 else 0.0 for time in times]
    share, transitions, missed = register.activity(design, (times, columns), 1.2)
    assert share == 0.5
    assert transitions == 64 * len(design.energy_periods())
    assert missed == 64 * len(design.energy_periods())


def levels_wave(chain, stage, one_v, zero_v):
    """A stage output that sits at one_v for a 1 and zero_v for a 0 around the next stage's sampling
    time of each judged item."""
    points = []
    for item in chain.judged_items():
        time = chain.sample_ns(stage + 1, item)
        level = one_v if chain.expected(stage, item) else zero_v
        points += [(time - 0.01, level), (time + 0.01, level)]
    points.sort()
    return [0.0] + [time for time, _ in points] + [chain.stop_ns()], \
        [points[0][1]] + [level for _, level in points] + [points[-1][1]]


@pytest.mark.parametrize("first, second", [((1.1, 0.3), (1.0, 0.4)), ((1.0, 0.4), (1.1, 0.3))])
def test_the_least_swing_is_picked_in_either_order(first, second):
    """Two stages that swing 0.8 V and 0.6 V, in both orders: the swing is 0.6 V."""
    from benches.chain import Chain
    chain = Chain(stages=2, pattern=[1, 0])
    wave_of = {chain.probes[0]: levels_wave(chain, 0, *first), chain.probes[1]: levels_wave(chain, 1, *second)}
    assert register.swing(chain, wave_of) == pytest.approx(0.6)


def test_a_stuck_stage_reads_no_swing():
    """A stage stuck at 1.2 V beside one that swings 0.8 V: the swing is 0."""
    from benches.chain import Chain
    chain = Chain(stages=2, pattern=[1, 0])
    flat = ([0.0, chain.stop_ns()], [1.2, 1.2])
    assert register.swing(chain, {chain.probes[0]: levels_wave(chain, 0, 1.1, 0.3), chain.probes[1]: flat}) == 0.0


def test_the_alternating_run_judges_periods_in_which_every_stage_holds_alternating_data(sized):
    alternating = bench(sized, 4, data="alternating")
    chain = alternating.chain
    periods = alternating.energy_periods()
    assert len(periods) == register.ALTERNATING_PERIODS
    for period in periods:
        for stage in (0, chain.stages - 1):
            items = [item for item in range(chain.items)
                     if chain.evaluation_slot(stage, item) // SLOTS in (period - 1, period)]
            assert len(items) == 2
            assert sorted(chain.data(item) for item in items) == [0, 1]
            assert all(chain.zero_item <= item <= chain.last_data_item() for item in items)
    with pytest.raises(DriveError, match="data"):
        bench(sized, 4, data="random")


def test_the_deck_integrates_the_whole_over_the_judged_periods(design):
    text = design.stimulus()
    period = design.drive.schedule.period_ns
    assert f"from={2 * period:.10g}n to={4 * period:.10g}n" in text
    assert text.count("let p_whole = p_whole - v(c_") == 18
    assert text.index("meas tran e_whole") < text.index("wrdata ")


@pytest.mark.parametrize("text, match", [(None, "no whole-energy file"), ("e_whole\n", "not one line"),
                                         ("e_whole abc\n", "not one line"), ("e_whole -1e-12\n", "not a positive"),
                                         ("e_whole nan\n", "not a positive")])
def test_a_missing_or_garbled_whole_fails(tmp_path, text, match):
    path = tmp_path / register.WHOLE_FILE
    if text is not None:
        path.write_text(text)
    with pytest.raises(DriveError, match=match):
        register.read_whole(path)


def test_waveforms_without_the_arrays_supply_current_fail(tmp_path, design):
    columns = [column for column in design.columns() if column != "i(vvdda)"]
    rows = ["time " + " ".join(columns)] + [" ".join(["0"] * (len(columns) + 1)), " ".join(["1e-9"] * (len(columns) + 1))]
    (tmp_path / "register.dat").write_text("\n".join(rows) + "\n")
    with pytest.raises(DriveError, match="header"):
        register.read_waveforms(tmp_path / "register.dat", design)


def test_the_command_fails_without_the_whole(tmp_path, design, capsys):
    register.write_bench(tmp_path, design)
    times, columns = made_up_currents(design)
    names = design.columns()
    rows = ["time " + " ".join(names)] + [" ".join([f"{time * 1e-9:.6e}"] + [f"{columns[name][index]:.6e}" for name in names])
                                          for index, time in enumerate(times[::50])]
    (tmp_path / "register.dat").write_text("\n".join(rows) + "\n")
    assert main(["measure", str(tmp_path / "register.dat"), "--bench", str(tmp_path / "register.json"),
                 "--vdd", "1.2"]) == 1
    assert "no whole-energy file" in capsys.readouterr().err


def test_a_crossing_between_two_points_belongs_to_the_window_of_its_time():
    """Between the points at 1 ns and 2 ns the wave crosses 0.6 V at 1.4 ns: the window that ends at
    1.5 ns holds it, the one that starts there does not, whichever way it crosses."""
    times = [0.0, 1.0, 2.0, 3.0]
    for volts, found in (([0.0, 0.2, 1.2, 1.2], (1, 0)), ([1.2, 1.0, 0.0, 0.0], (0, 1))):
        assert stageenergy.crossings(times, volts, 0.6, 0.0, 1.5) == found
        assert stageenergy.crossings(times, volts, 0.6, 1.5, 3.0) == (0, 0)


def test_waveforms_with_a_garbled_current_fail(tmp_path, design):
    columns = design.columns()
    garbled = ["1e-9" if column != "i(vam_ph1)" else "5.0e-6x" for column in columns]
    rows = ["time " + " ".join(columns), " ".join(["0"] * (len(columns) + 1)), " ".join(["1e-9"] + garbled)]
    (tmp_path / "register.dat").write_text("\n".join(rows) + "\n")
    with pytest.raises(DriveError, match="not a number"):
        register.read_waveforms(tmp_path / "register.dat", design)


def test_an_alternating_run_too_short_to_judge_is_refused(sized):
    long_enough = bench(sized, 4, data="alternating")
    from benches.chain import Chain
    chain = long_enough.chain
    short = Chain(stages=chain.stages, probes=chain.probes, pattern=register.alternating(4), step_ns=chain.step_ns)
    drive = Drive("register", schedule=short.schedule, periods=short.items + 1, senses=long_enough.drive.senses)
    with pytest.raises(DriveError, match="no judged period"):
        Register(4, drive, short, long_enough.chain_stages, data="alternating")
