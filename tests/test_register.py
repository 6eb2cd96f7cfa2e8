import re
import tomllib

import pytest

from adlgen import driver, register, sim
from adlgen.drive import DriveError
from adlgen.register import (GATE_FF_PER_UM, Register, bench, deck_body, energies, gate_energy_by_hand, main,
                             switched_capacitance)
from adlgen.drive import STEP_NAMES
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

def test_the_run_carries_the_zero_out_of_the_last_slice(design):
    chain = design.chain
    assert chain.stages == 64 and chain.pattern == []
    assert chain.data(chain.zero_item) == 0
    last = chain.stages - 1
    assert chain.zero_item in chain.judged_items()
    assert chain.sample_ns(last, chain.zero_item) < design.drive.stop_ns()
    assert design.drive.periods == chain.items + 1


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

def test_the_phase_part_is_the_top_slots_charge_and_the_rest_is_gate_drive(design):
    """Each phase takes 50 fC into the arrays and 10 fC into the driver in its top slot, so the
    phases take 4 x 60 fC x 1.2 V = 288 fJ a period from VDD; VDD gives 1 mA for 1 ns a period, 1.2
    pJ, and the controls nothing, which leaves 912 fJ of gate drive."""
    drive = design.drive
    times = [index * 0.01 for index in range(int(drive.stop_ns() / 0.01) + 1)]
    columns = {column: [0.0] * len(times) for column in design.columns()}
    schedule = drive.schedule
    for phase in PHASES:
        top = next(slot for slot in range(SLOTS) if schedule.quarter(phase, slot) == 4)
        for period in range(drive.periods):
            start = drive.boundary_ns(period * SLOTS + top) + 0.5
            for index, time in enumerate(times):
                if start <= time < start + 1.0:
                    # 50 uA for 1 ns is 50 fC; the open driver's source gives -i
                    columns[f"i(vam_{phase.lower()})"][index] = 50e-6
                    columns[f"i(vself_{phase.lower()})"][index] = -10e-6
    for period in range(drive.periods):
        start = period * schedule.period_ns + 1.0
        for index, time in enumerate(times):
            if start <= time < start + 1.0:
                columns["i(vvdd)"][index] = -1e-3
    phase_fj, gate_fj = energies(design, (times, columns), 1.2)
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
