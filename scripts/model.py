"""Real-number model of the redbiquad loop: the LDI biquad's charge equations with real op-amps."""

import math
import re
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq

CLOCK_HZ = 32768.0
SLEEP_DIVIDER = 6
CAPACITORS = {"xcin": "cin", "xcfb": "cfb", "xc3": "c3", "xcq": "cq", "xcia": "cint_a", "xcib": "cint_b",
              "xcia_sleep": "cint_a_sleep", "xcib_sleep": "cint_b_sleep"}
LOOP = ("cin", "cfb", "c3", "cq", "cint_a", "cint_b")
HALF_POWER_DB = -10 * math.log10(2)


class ModelError(Exception):
    pass


@dataclass
class OpAmp:
    gain: float = math.inf
    gb_hz: float = math.inf
    slew_rise: float = math.inf
    slew_fall: float = math.inf
    offset: float = 0.0
    # capacitance from its summing node to ground or vcm beyond the loop's capacitors, in units: its input pair's
    # gate, the wiring and, in the 250 Hz mode, the switched bank
    parasitic: float = 0.0


# capacitor units

def capacitor_units(netlist):
    """Unit cells of each capacitor of rb_caps, from the text of a netlist that holds the subcircuit."""
    found = re.search(r"(?ims)^\.subckt\s+rb_caps\b(.*?)^\.ends\b", netlist)
    if not found:
        raise ModelError("the netlist holds no subcircuit rb_caps")
    body = re.sub(r"\n\+", " ", found.group(1))
    units, cells = {}, set()
    for line in body.split("\n"):
        words = line.split()
        if not words or words[0].lower() not in CAPACITORS:
            continue
        name = words[0].lower()
        if len(words) < 4 or words[3].lower() != "sky130_fd_pr__cap_mim_m3_1":
            raise ModelError(f"rb_caps: {name} is not a cap_mim_m3_1 bank: {line.strip()[:80]!r}")
        values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", " ".join(words[4:]).lower()))
        try:
            count, mult = int(values["m"]), int(values["mult"])
            cells.add((float(values["w"]), float(values["l"])))
        except KeyError as missing:
            raise ModelError(f"rb_caps: {name} has no {missing.args[0]}=") from None
        except ValueError:
            raise ModelError(f"rb_caps: {name} has a w, l, m or mult that is not a plain number") from None
        if count < 1 or count != mult:
            raise ModelError(f"rb_caps: {name} has m={count} and mult={mult}; both must be its number of unit cells")
        if CAPACITORS[name] in units:
            raise ModelError(f"rb_caps: {name} appears twice")
        units[CAPACITORS[name]] = count
    if missing := [CAPACITORS[name] for name in CAPACITORS if CAPACITORS[name] not in units]:
        raise ModelError(f"rb_caps: no {', '.join(missing)}")
    if len(cells) != 1:
        raise ModelError(f"rb_caps: the banks are drawn from {len(cells)} different cells, so units are no ratio")
    return units


# the two modes

def fclk_hz(sleep):
    """The clock of the phase generator: clk in the 250 Hz mode, clk/6 in sleep mode."""
    return CLOCK_HZ / SLEEP_DIVIDER if sleep else CLOCK_HZ


def phase_s(clock_hz):
    """Time left for settling in each phase: half a period less the phase gaps and the sampling guard."""
    return 0.5 / clock_hz - 100e-9


def loop_in_mode(units, amp_a, amp_b, sleep):
    """The loop's capacitors and op-amps in one mode, from the unit cells of rb_caps. In sleep mode each switched
    bank is in feedback beside its integrating capacitor. In the 250 Hz mode it hangs from the summing node to vcm,
    which is a parasitic of the op-amp."""
    caps = {name: units[name] for name in LOOP}
    switched_a, switched_b = units["cint_a_sleep"], units["cint_b_sleep"]
    if sleep:
        caps["cint_a"] += switched_a
        caps["cint_b"] += switched_b
        return caps, amp_a, amp_b
    amp_a = replace(amp_a, parasitic=amp_a.parasitic + switched_a)
    amp_b = replace(amp_b, parasitic=amp_b.parasitic + switched_b)
    return caps, amp_a, amp_b


# one integrator's charge transfer with finite gain

def output_voltage(charge, feedback, inputs, amp):
    """Settled output of an integrator whose summing node holds charge, with feedback capacitor units to the output
    and input capacitors given as (units, bottom-plate voltage). Voltages are from vcm, charges in unit-volts.

    The summing node sits at s = offset - v/gain, and holds
    feedback (s - v) + sum of units (s - bottom) + parasitic s.
    """
    total = feedback + sum(units for units, _ in inputs) + amp.parasitic
    driven = sum(units * bottom for units, bottom in inputs)
    return (total * amp.offset - driven - charge) / (feedback + total / amp.gain)


def summing_node(charge, output, feedback, inputs, parasitic):
    """Summing-node voltage from the charge it holds and the output that the op-amp has reached."""
    total = feedback + sum(units for units, _ in inputs) + parasitic
    return (charge + feedback * output + sum(units * bottom for units, bottom in inputs)) / total


def held_charge(output, cint, amp):
    """Charge of an integrator that holds a settled output with only its integrating capacitor on the summing node."""
    node = amp.offset - output / amp.gain
    return cint * (node - output) + amp.parasitic * node


# settling in a phase

def settle(start, final, amp, beta, time):
    """Output after time, moving from start towards final at the slew rate, then exponentially with the closed-loop
    time constant 1/(2 pi beta GB). Slewing ends where the linear settling would ask for less than the slew rate."""
    step = final - start
    if step == 0 or math.isinf(amp.gb_hz):
        return final
    tau = 1 / (2 * math.pi * beta * amp.gb_hz)
    rate = amp.slew_rise if step > 0 else amp.slew_fall
    slewing = (abs(step) - rate * tau) / rate if math.isfinite(rate) else 0.0
    if slewing <= 0:
        return final - step * math.exp(-time / tau)
    if slewing >= time:
        return start + math.copysign(rate * time, step)
    return final - math.copysign(rate * tau, step) * math.exp(-(time - slewing) / tau)


# one clock period of the loop

def integrate(charge, output, cint, inputs, amp, time, damping=0):
    """One integrating phase. The input capacitors, and a damping capacitor from the output, join the summing node
    with the charge that it holds. Returns the output at the end of the phase and the charge left on the summing
    node once they leave again."""
    feedback = cint + damping
    final = output_voltage(charge, feedback, inputs, amp)
    beta = feedback / (feedback + sum(units for units, _ in inputs) + amp.parasitic)
    reached = settle(output, final, amp, beta, time)
    node = summing_node(charge, reached, feedback, inputs, amp.parasitic)
    left = charge - sum(units * (node - bottom) for units, bottom in inputs) - damping * (node - reached)
    return reached, left


def hold(charge, output, cint, amp, time):
    """A holding phase, in which the op-amp finishes settling onto its integrating capacitor alone."""
    final = output_voltage(charge, cint, [], amp)
    return settle(output, final, amp, cint / (cint + amp.parasitic), time)


def period(state, vin, caps, amp_a, amp_b, clock_hz, cleared=False):
    """One period of fclk, the clock of the phase generator. state is (charge A, v1, charge B, vout) at the end of
    phase 2, and vin the input sampled at the end of phase 1. With cleared set, phase 1 is the clear state that ends
    calibration: nothing is sampled and integrator B takes no charge."""
    charge_a, v1, charge_b, vout = state
    time = phase_s(clock_hz)

    # phase 1: B integrates what C3 took from v1, A holds, Cin samples the input
    if not cleared:
        charge_b -= caps["c3"] * v1
        vout, charge_b = integrate(charge_b, vout, caps["cint_b"], [(caps["c3"], 0.0)], amp_b, time)
    v1 = hold(charge_a, v1, caps["cint_a"], amp_a, time)
    sampled = 0.0 if cleared else -caps["cin"] * vin

    # phase 2: A integrates the input, the feedback from vout and its damping, B holds
    vout = hold(charge_b, vout, caps["cint_b"], amp_b, time)
    inputs = [(caps["cin"], 0.0), (caps["cfb"], vout)]
    v1, charge_a = integrate(charge_a + sampled, v1, caps["cint_a"], inputs, amp_a, time, damping=caps["cq"])
    return charge_a, v1, charge_b, vout


def zero_state(amp_a, amp_b):
    """Outputs of both op-amps as unity-gain reset leaves them: at their offsets, integrating capacitors empty."""
    return amp_a.offset / (1 + 1 / amp_a.gain), amp_b.offset / (1 + 1 / amp_b.gain)


# the loop's step response

def step_response(inputs, caps, amp_a, amp_b, clock_hz):
    """vout at the end of phase 2 of each period for one input sample a period, from the zero state. The first
    period starts in the clear state, so its input sample is not taken."""
    v1, vout = zero_state(amp_a, amp_b)
    state = (held_charge(v1, caps["cint_a"], amp_a), v1, held_charge(vout, caps["cint_b"], amp_b), vout)
    outputs = []
    for index, vin in enumerate(inputs):
        state = period(state, float(vin), caps, amp_a, amp_b, clock_hz, cleared=index == 0)
        outputs.append(state[3])
    return np.array(outputs)


# frequency response, -3 dB corner and attenuation

def small_signal(amp):
    """The op-amp without offset or slewing, about which the loop is linear."""
    return OpAmp(gain=amp.gain, gb_hz=amp.gb_hz, parasitic=amp.parasitic)


def frequency_response(frequencies, caps, amp_a, amp_b, clock_hz):
    """Complex gain from the input samples to the output samples at each frequency (Hz). The period map
    x[n] = M x[n-1] + N vin[n] is read off the model one state variable at a time, and H = e (I - M/z)^-1 N."""
    amp_a, amp_b = small_signal(amp_a), small_signal(amp_b)
    states = np.eye(4)
    matrix = np.column_stack([period(tuple(row), 0.0, caps, amp_a, amp_b, clock_hz) for row in states])
    drive = np.array(period((0.0, 0.0, 0.0, 0.0), 1.0, caps, amp_a, amp_b, clock_hz))
    gains = []
    for frequency in np.atleast_1d(frequencies):
        z = np.exp(2j * math.pi * frequency / clock_hz)
        gains.append(np.linalg.solve(np.eye(4) - matrix / z, drive)[3])
    return np.array(gains)


def relative_db(frequency, caps, amp_a, amp_b, clock_hz):
    dc, at = frequency_response([0.0, frequency], caps, amp_a, amp_b, clock_hz)
    if abs(dc) == 0:
        raise ModelError("the loop has no gain at DC")
    return 20 * math.log10(abs(at) / abs(dc))


def corner_hz(caps, amp_a, amp_b, clock_hz):
    """Frequency at which the response is half its DC power."""
    grid = np.geomspace(1.0, clock_hz / 2, 400)
    dc = abs(frequency_response([0.0], caps, amp_a, amp_b, clock_hz)[0])
    level = 20 * np.log10(np.abs(frequency_response(grid, caps, amp_a, amp_b, clock_hz)) / dc) - HALF_POWER_DB
    below = np.nonzero(level < 0)[0]
    if len(below) == 0 or below[0] == 0:
        raise ModelError("the response never crosses -3 dB between 1 Hz and half the clock")
    low, high = grid[below[0] - 1], grid[below[0]]
    return brentq(lambda frequency: relative_db(frequency, caps, amp_a, amp_b, clock_hz) - HALF_POWER_DB, low, high,
                  xtol=1e-6)


def attenuation_db(frequency, caps, amp_a, amp_b, clock_hz):
    return -relative_db(frequency, caps, amp_a, amp_b, clock_hz)
