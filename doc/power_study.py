"""Header study: the rail in retention with the sized clamp, the diode-stack rival, the power-up case, the clamp's
settling and the wake, and the droop against the sizing's EKV figure.

Runs on the schematic netlists in build/netlists (`make netlists`) and the fit in build/fit, one ngspice run a job.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sherd import array, corners, power, size, sizes, spice, switches  # noqa: E402

# Rival: two diode-connected NMOS in series from VDD to VDDA, each of this size in um
DIODE = (1.0, 0.13)
SUPPLIES = (1.2, 1.32)
SETTLE_SUPPLIES = (1.08, 1.2, 1.32)
POWER_UP_NS = 1000.0
SLEEP_CASES = ("high", "low", "floating")
# A floating SLEEP: a high resistance to half of VDD, where an undriven input is worst for the logic
FLOAT_OHMS = 1e9
SLEEP_AT_NS, WAKE_AT_NS, STOP_NS = 5.0, 405.0, 450.0


def head(title, corner):
    # gear, because the trapezoidal rule rings on the rail's capacitance (design review R3-2)
    return (f"* {title} at {corner.name}\n.lib {spice.models() / 'cornerMOSlv.lib'} mos_{corner.process}\n"
            f".temp {corner.temp:g}\n.options method=gear\n")


def without_sleep(controls):
    return "\n".join(line for line in controls.splitlines() if not line.startswith("vsleep "))


def run(folder, text, output=None, names=None):
    return array.run_deck(folder, "study.sp", text, output, names)


# The rail in retention: the array and the power cell each on a held rail, summed at VRET

def cell_deck(corner, netlists, vdd):
    """The power cell alone in retention on a rail swept from 0.8 V to below VRET."""
    return f"""{head('sherd power cell in retention', corner)}vsupply vdd 0 dc {vdd:g}
vret vret 0 dc {corner.vret:g}
vsleep sleep 0 dc {vdd:g}
vrail vdda 0 dc 0.8
{(Path(netlists) / f"{array.POWER}.spice").read_text()}
xpower sleep vdda vret vdd 0 {array.POWER}
{spice.MARK}
.control
set wr_singlescale
set wr_vecnames
dc vrail 0.8 {corner.vret - 0.02:g} -0.001
let held = -i(vrail)
let drawn = -i(vsupply)
wrdata held.txt held drawn
{spice.SHOWMOD}.endc
.end
"""


def rail_level(rail, held, vret, where):
    """(rail, current from VRET) where the clamp alone holds the rail: `held` is the rail's net draw at each
    `rail`, which the clamp feeds; at VRET it carries nothing, and the rail sits below VRET by the draw there
    over the clamp's conductance."""
    if not rail[0] < vret < rail[-1]:
        raise spice.SpiceError(f"{where}: the swept rail does not cross VRET")
    net = float(np.interp(vret, rail, held))
    slope = float(np.interp(vret, rail, np.gradient(held, rail)))
    if slope <= 0:
        raise spice.SpiceError(f"{where}: the clamp takes no more current as the rail rises above VRET")
    return vret - net / slope, net


def retention(corner, netlists, work, vdd):
    """(rail, current from VRET, current from VDD) in retention: the array's current at VRET from the sizing's own
    measurement, where every cell is checked to hold its data, and the power cell's on the same rail."""
    folder = Path(work) / f"retention_{corner.name}_{vdd:g}"
    array_held, array_drawn = array.retention(corner, netlists, folder / "array", vdd)
    table = run(folder / "cell", cell_deck(corner, netlists, vdd), "held.txt", ("rail", "held", "drawn"))
    rail, held, drawn = table[::-1, 0], table[::-1, 1], table[::-1, 2]
    level, net = rail_level(rail, held + array_held, corner.vret, folder)
    return level, net, array_drawn + float(np.interp(corner.vret, rail, drawn))


# The rival

def rival_deck(corner, netlists, vdd):
    """The array on a rail swept from 0.8 V down to 0.2 V, with the rival's diode stack on it."""
    width, length = DIODE
    return f"""{head('sherd diode-stack rival', corner)}vsupply vdd 0 dc {vdd:g}
vdiode vdd top dc 0
xd0 top top mid 0 sg13_lv_nmos w={width:g}u l={length:g}u ng=1
xd1 mid mid vdda 0 sg13_lv_nmos w={width:g}u l={length:g}u ng=1
vrail vdda 0 dc 0.8
{array.retention_controls(vdd)}
{array.array(netlists)}
{array.nodesets(0.5)}
{spice.MARK}
.control
set wr_singlescale
set wr_vecnames
dc vrail 0.8 0.2 -0.002
let held = -i(vrail)
let diode = i(vdiode)
wrdata rail.txt held diode
{spice.SHOWMOD}.endc
.end
"""


def rival_level(rail, held, where):
    """The rail (V) at which the held source carries nothing, so the diode stack feeds the array alone."""
    crossing = np.nonzero(np.diff(held >= 0))[0]
    if len(crossing) != 1:
        raise spice.SpiceError(f"{where}: the diode stack meets the array's current {len(crossing)} times")
    first, second = crossing[0], crossing[0] + 1
    return float(rail[first] - held[first] * (rail[second] - rail[first]) / (held[second] - held[first]))


def rival(corner, netlists, work, vdd):
    folder = Path(work) / f"rival_{corner.name}"
    table = run(folder, rival_deck(corner, netlists, vdd), "rail.txt", ("rail", "held", "diode"))
    rail, held, diode = table[::-1, 0], table[::-1, 1], table[::-1, 2]
    level = rival_level(rail, held, folder)
    return level, float(np.interp(level, rail, diode))


# Power-up with SLEEP unknown (design review DR-7)

def power_up_deck(corner, netlists, case):
    stop = 1.5 * POWER_UP_NS
    ramp = f"pwl 0 0 {POWER_UP_NS:g}n {corner.vdd:g}"
    sleep = {"high": f"vsleep sleep 0 {ramp}", "low": "vsleep sleep 0 dc 0",
             "floating": f"vhalf half 0 pwl 0 0 {POWER_UP_NS:g}n {corner.vdd / 2:g}\nrsleep sleep half {FLOAT_OHMS:g}"}[case]
    controls = without_sleep(array.retention_controls(corner.vdd)).replace(
        f"vwle_n wle_n 0 dc {corner.vdd:g}", f"vwle_n wle_n 0 {ramp}")
    return f"""{head('sherd power-up with SLEEP ' + case, corner)}vsupply vdd 0 {ramp}
vret vret 0 dc {corner.vret:g}
{sleep}
{controls}
{array.array(netlists, power=True)}
{spice.MARK}
.control
set wr_singlescale
set wr_vecnames
tran 1n {stop:g}n 0 1n
let into_vdd = i(vsupply)
let sourced = -i(vret)
wrdata powerup.txt into_vdd sourced v(vdda)
{spice.SHOWMOD}.endc
.end
"""


def power_up(corner, netlists, work, case):
    """(largest current into VDD and largest from VRET while VDD is below VRET, highest rail then), in A and V."""
    table = run(Path(work) / f"powerup_{corner.name}_{case}", power_up_deck(corner, netlists, case), "powerup.txt",
                ("time", "into_vdd", "sourced", "rail"))
    below = table[:, 0] < POWER_UP_NS * 1e-9 * corner.vret / corner.vdd
    if below.sum() < array.MIN_POINTS:
        raise spice.SpiceError(f"power-up at {corner.name}: {below.sum()} points with VDD below VRET")
    return float(table[below, 1].max()), float(table[below, 2].max()), float(table[below, 3].max())


# Entry into retention and the wake

def sleep_deck(corner, netlists, vdd):
    """Active, then SLEEP up at 5 ns and down at 405 ns. The cells start from initial conditions that the operating
    point holds, so no cell starts near its metastable point. The currents are averaged over the last 50 ns of
    the dwell, with gear (design review R3-2)."""
    controls = without_sleep(array.retention_controls(vdd))
    last = (WAKE_AT_NS - 55, WAKE_AT_NS - 5)
    return f"""{head('sherd entry and wake', corner)}vsupply vdd 0 dc {vdd:g}
vret vret 0 dc {corner.vret:g}
vsleep sleep 0 pwl 0 0 {SLEEP_AT_NS:g}n 0 {SLEEP_AT_NS + 0.1:g}n {vdd:g} {WAKE_AT_NS:g}n {vdd:g} {WAKE_AT_NS + 0.1:g}n 0
{controls}
{array.array(netlists, power=True)}
{array.nodesets(vdd, card='.ic')}
{spice.MARK}
.control
tran 0.1n {STOP_NS:g}n 0 0.5n
meas tran settled when v(vdda)={corner.vret + power.SETTLE_LEFT:g} fall=1
meas tran held avg v(vdda) from={last[0]:g}n to={last[1]:g}n
meas tran woken when v(vdda)={vdd - power.WAKE_LEFT:g} rise=1 td={WAKE_AT_NS:g}n
let settle_ns = 1e9 * settled - {SLEEP_AT_NS + 0.05:g}
let held_mv = 1e3 * held
let wake_ns = 1e9 * woken - {WAKE_AT_NS + 0.05:g}
print settle_ns held_mv wake_ns
{array.split_vectors()}
{chr(10).join(f"meas tran {name}_end find {name} at={last[1]:g}n" for name in array.split_names())}
{spice.SHOWMOD}.endc
.end
"""


FIGURES = ("settle_ns", "held_mv", "wake_ns")


def entry_and_wake(corner, netlists, work, vdd):
    """{figure: value} of the entry, the dwell and the wake, once every cell is seen to hold its data."""
    where = f"entry and wake at {corner.name} and {vdd:g} V"
    stdout = run(Path(work) / f"sleep_{corner.name}_{vdd:g}", sleep_deck(corner, netlists, vdd))
    splits = [f"{name}_end" for name in array.split_names()]
    values = switches.printed(stdout, list(FIGURES) + splits, where)
    array.check_held([values[name] for name in splits], values["held_mv"] / 1e3, where)
    return {name: values[name] for name in FIGURES}


# Droop in the load cycles through the header, against the EKV figure

def droop_deck(corner, netlists):
    controls = without_sleep(array.cycle_controls(corner.vdd))
    start = array.CYCLE_NS
    stop = len(array.CYCLES) * array.CYCLE_NS
    return f"""{head('sherd droop through the header', corner)}vsupply vdd 0 dc {corner.vdd:g}
vret vret 0 dc {corner.vret:g}
vsleep sleep 0 dc 0
{controls}
{array.array(netlists, power=True)}
{array.nodesets(corner.vdd)}
{spice.MARK}
.control
tran 10p {stop:g}n 0 10p
meas tran lowest min v(vdda) from={start:g}n to={stop:g}n
let droop_mv = 1e3 * ({corner.vdd:g} - lowest)
print droop_mv
{spice.SHOWMOD}.endc
.end
"""


def droop(corner, netlists, work, fits, table):
    """(droop through the kit's header in ngspice, the EKV droop of the sizing on loads measured here), in mV."""
    folder = Path(work) / f"droop_{corner.name}"
    simulated = switches.printed(run(folder, droop_deck(corner, netlists)), ["droop_mv"], folder)["droop_mv"]
    header = sizes.device(table, "power", "header")
    decap = sizes.device(table, "power", "decap")
    time, load = array.load_cycles(corner, netlists, folder / "load", corner.vdd)
    rail = array.rail_capacitance(corner, netlists, folder / "ramp", corner.vdd)
    unit = switches.units(corner, header.w, [header.l], (decap.w, decap.l), folder)
    device = power.fitted(fits, sizes.PMOS, header.w, header.l, corner.name)
    rails, current = switches.header_table(device, header.fingers, corner.vdd)
    model = 1e3 * switches.droop(rail + decap.fingers * unit.decap_top, rails, current, time, load)
    return simulated, model


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlists", default=str(ROOT / "build" / "netlists"))
    parser.add_argument("--fit", default=str(ROOT / "build" / "fit" / "ekv.json"))
    parser.add_argument("--work", default=str(ROOT / "build" / "power_study"))
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    chosen = corners.load()
    by_name = {corner.name: corner for corner in chosen}
    table = sizes.load()
    fits = size.load_fits(args.fit, chosen)
    jobs = [(("retention", corner.name, vdd), lambda c=corner, v=vdd: retention(c, args.netlists, args.work, v))
            for corner in chosen for vdd in SUPPLIES]
    jobs += [(("sleep", corner.name, 1.2), lambda c=corner: entry_and_wake(c, args.netlists, args.work, 1.2))
             for corner in chosen]
    jobs += [(("sleep", "ss_cold", vdd), lambda v=vdd: entry_and_wake(by_name["ss_cold"], args.netlists, args.work, v))
             for vdd in SETTLE_SUPPLIES if vdd != 1.2]
    jobs += [(("rival", corner.name), lambda c=corner: rival(c, args.netlists, args.work, c.vdd)) for corner in chosen]
    jobs += [(("powerup", name, case), lambda c=by_name[name], k=case: power_up(c, args.netlists, args.work, k))
             for name in ("tt", "ss_cold", "ff_hot") for case in SLEEP_CASES]
    jobs += [(("droop", name), lambda c=by_name[name]: droop(c, args.netlists, args.work, fits, table))
             for name in ("tt", "ss_cold", "ss_hot", "ff_hot")]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(zip([key for key, _ in jobs], pool.map(lambda job: job[1](), jobs)))

    print("| Corner | Rail at 1.2 V, mV | From VRET at 1.2 V, nA | From VDD at 1.2 V, nA | Rail at 1.32 V, mV | "
          "From VRET at 1.32 V, nA | Diode-stack rail, mV |")
    print("|---|---|---|---|---|---|---|")
    for corner in chosen:
        low, high = results[("retention", corner.name, 1.2)], results[("retention", corner.name, 1.32)]
        level, _ = results[("rival", corner.name)]
        print(f"| {corner.name} | {low[0] * 1e3:.1f} | {low[1] * 1e9:.3g} | {low[2] * 1e9:.3g} | "
              f"{high[0] * 1e3:.1f} | {high[1] * 1e9:.3g} | {level * 1e3:.0f} |")
    print("\n| Corner | SLEEP | Largest current into VDD, nA | Largest current from VRET, nA | Highest rail, mV |")
    print("|---|---|---|---|---|")
    for name in ("tt", "ss_cold", "ff_hot"):
        for case in SLEEP_CASES:
            back, most, rail = results[("powerup", name, case)]
            print(f"| {name} | {case} | {back * 1e9:.3g} | {most * 1e9:.3g} | {rail * 1e3:.1f} |")
    print("\n| Corner | VDD, V | Settling to VRET + 5 mV, ns | Rail at the end of a 400 ns dwell, mV | "
          "Wake to VDD - 50 mV, ns |")
    print("|---|---|---|---|---|")
    for key, value in [(key, value) for key, value in results.items() if key[0] == "sleep"]:
        print(f"| {key[1]} | {key[2]:g} | {value['settle_ns']:.1f} | {value['held_mv']:.1f} | {value['wake_ns']:.2f} |")
    print("\n| Corner | Droop in ngspice, mV | EKV droop, mV |")
    print("|---|---|---|")
    for key, (simulated, model) in [(key, value) for key, value in results.items() if key[0] == "droop"]:
        print(f"| {key[1]} | {simulated:.1f} | {model:.1f} |")


if __name__ == "__main__":
    main()
