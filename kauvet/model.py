"""Behavioural model of the modulator: the loop's difference equations, one term per non-ideality.

Both integrators sample in phase 1 and integrate in phase 2, and the comparator decides as
phase 1 ends, so in clock n, with y = +1 or -1,

    y[n]    = sign(v2[n] + vc)
    v1[n+1] = I1(v1[n], Cs1 (x[n] + vos1[n] + e1[n] - VREF y[n]))
    v2[n+1] = I2(v2[n], Cs2 (v1[n] + vos2 + e2[n]) - Cd2 VREF y[n])

with VREF the differential reference. OTA1's offset and noise have a part inside its choppers
(the input pair, the folding sources, the trim DAC and the chopper switches) and a part outside,

    vos1[n] = o1 + c[n] i1
    e1[n]   = k1[n] + u1[n] + c[n] w1[n]

where c[n] is the chopper's sign, +1 in state A and -1 in state B. In the chopped mode it starts
at +1 and alternates each clock, and unchopped it is +1 always. The offset held in state A is
i1 + o1 and the one in state B is -i1 + o1, and the model takes vos1[n] as the offset of the
state itself, which is the same sum without its rounding.

One integration step I(v, q) of an OTA with feedback capacitor Cf and sampling capacitors Cs
(all of them and the summing node's parasitic capacitance, Ctotal) takes the charge q and moves the output from v towards the level v' that
satisfies charge conservation at the summing node,

    v' + (1 + Ctotal/Cf) g(v') = v + g(v) + q/Cf,    g(v) = integral from 0 to v of dv/A(v),

where A(v) is the OTA's DC gain at output level v. With a constant gain A this is the leaky
integrator v' = p v + A/(A + 1 + Ctotal/Cf) q/Cf, p = (A + 1)/(A + 1 + Ctotal/Cf), whose leak
1 - p grows wherever the gain falls at the ends of the swing. The terms:

- gain: A(v) from the OTA's DC sweep in its integrator;
- settling: phase 2 lasts PHASE2_S; the output slews at the measured rate until it is within
  slew times tau of its target, then settles with tau, and the remaining error is kept;
- offsets: vos1 is OTA1's offset with the trim word (the word's step is already in it) in each
  state of its choppers, vos2 OTA2's, vc the comparator's; an OTA's offset and noise reach its
  integrator's input with unity gain through Cs;
- capacitor ratios: Cs1, Cf1, Cs2, Cd2 and Cf2 as read from the simulated netlist, and Cp1, the
  rest of integrator 1's summing node, which joins Ctotal;
- noise e1: sampled kT/C of Cs1 (k1, 4kT/Cs1), OTA1's white noise sampled at the end of
  phase 2 (its floor times the loop's noise bandwidth) and OTA1's flicker noise shaped to the
  .noise spectrum above the floor, split into the devices outside the choppers (u1) and inside
  them (w1) by their own spectra; e2 the same for Cs2, Cd2 and OTA2, referred to v1.

The sequences are seeded. Integrator 2's summing-node parasitic capacitance and the references'
noise are left out.
"""
import math
from dataclasses import dataclass

import numpy as np

from kauvet.noise import BOLTZMANN, white_floor

FS = 256e3
PHASE2_S = 1.85e-6
VREF = 0.9
FULL_SCALE = 0.72
FLOOR_BAND = (10e3, FS)
ZERO_CELSIUS = 273.15

SCALARS = ("cs1_f", "cf1_f", "cp1_f", "cs2_f", "cd2_f", "cf2_f",
           "ota1_slew_v_per_s", "ota1_tau_s", "ota2_slew_v_per_s", "ota2_tau_s",
           "ota1_offset_v", "ota2_offset_v", "comparator_offset_v",
           "ota1_noise_bandwidth_hz", "ota2_noise_bandwidth_hz")
TABLES = (("ota1_level_v", "ota1_gain"), ("ota2_level_v", "ota2_gain"),
          ("ota1_noise_hz", "ota1_noise_v2_hz"), ("ota2_noise_hz", "ota2_noise_v2_hz"))
CHOPPED = ("ota1_offset_b_v", "ota1_chopped_noise_v2_hz")
POSITIVE = ("cs1_f", "cf1_f", "cs2_f", "cd2_f", "cf2_f", "ota1_slew_v_per_s", "ota1_tau_s",
            "ota2_slew_v_per_s", "ota2_tau_s", "ota1_noise_bandwidth_hz", "ota2_noise_bandwidth_hz")


class ModelError(ValueError):
    """A block figure or an input that the model cannot use."""


@dataclass
class Integrator:
    """One integrator: its capacitors, its OTA's gain against level, settling and offset."""
    sample_f: float
    dac_f: float
    feedback_f: float
    level_v: np.ndarray
    gain: np.ndarray
    slew_v_per_s: float
    tau_s: float
    offset_v: float
    stage: str = "ota"
    parasitic_f: float = 0.0

    def __post_init__(self):
        # capacitors, settling and offset
        for name, value in ((f"the sampling capacitor of {self.stage}'s integrator", self.sample_f),
                            (f"the feedback capacitor of {self.stage}'s integrator", self.feedback_f),
                            (f"{self.stage}_slew_v_per_s", self.slew_v_per_s), (f"{self.stage}_tau_s", self.tau_s)):
            if not (math.isfinite(value) and value > 0):
                raise ModelError(f"{name} must be positive and finite")
        if not (math.isfinite(self.dac_f) and self.dac_f >= 0):
            raise ModelError(f"the DAC capacitor of {self.stage}'s integrator must be finite and not negative")
        if not (math.isfinite(self.parasitic_f) and self.parasitic_f >= 0):
            raise ModelError(f"the summing node's parasitic capacitance of {self.stage}'s integrator must be finite and not negative")
        if not math.isfinite(self.offset_v):
            raise ModelError(f"{self.stage}_offset_v is not finite")

        # gain table
        self.level_v = np.asarray(self.level_v, dtype=float)
        self.gain = np.asarray(self.gain, dtype=float)
        if self.level_v.ndim != 1 or self.level_v.size < 3 or self.level_v.shape != self.gain.shape:
            raise ModelError(f"{self.stage}_level_v and {self.stage}_gain are missing or differ in length")
        if not np.all(np.isfinite(self.level_v)):
            raise ModelError(f"{self.stage}_level_v holds a level that is not finite")
        if not np.all(np.isfinite(self.gain)) or np.any(self.gain <= 0):
            raise ModelError(f"{self.stage}_gain holds a gain that is not positive and finite")
        order = np.argsort(self.level_v)
        self.level_v, self.gain = self.level_v[order], self.gain[order]
        if np.any(np.diff(self.level_v) <= 0) or not self.level_v[0] < 0 < self.level_v[-1]:
            raise ModelError(f"{self.stage}_level_v must rise through zero without repeats")

        total = self.sample_f + self.dac_f + self.parasitic_f
        # summing-node error g(v) and the charge balance F(v) = v + (1 + Ctotal/Cf) g(v)
        grid = np.linspace(self.level_v[0], self.level_v[-1], 4001)
        inverse = 1.0 / np.interp(grid, self.level_v, self.gain)
        error = np.concatenate(([0.0], np.cumsum((inverse[1:] + inverse[:-1]) / 2 * np.diff(grid))))
        error -= np.interp(0.0, grid, error)
        self._grid = grid
        self._error = error
        self._load = 1 + total / self.feedback_f
        self._balance = grid + self._load * error

    def summing_error(self, level):
        """g(v): the input the OTA needs to hold its output at level v, without its offset."""
        return float(np.interp(level, self._grid, self._error))

    def leak(self, level=0.0):
        """1 - p of the step from a level with no charge, p = dv'/dv of the charge balance.

        Differentiating v' + (1 + Ctotal/Cf) g(v') = v + g(v) gives
        p = (1 + 1/A(v))/(1 + (1 + Ctotal/Cf)/A(v')), and with a constant gain
        1 - p = (Ctotal/Cf)/(A + 1 + Ctotal/Cf).
        """
        settled = float(np.interp(level + self.summing_error(level), self._balance, self._grid))
        before, after = self._error_slope(level), self._error_slope(settled)
        return (self._load * after - before) / (1 + self._load * after)

    def _error_slope(self, level):
        # slope of the tabulated g(v) that step() interpolates, not 1/A(v) itself, so that leak()
        # is the slope of step() to rounding
        cell = int(np.clip(np.searchsorted(self._grid, level) - 1, 0, self._grid.size - 2))
        return (self._error[cell + 1] - self._error[cell]) / (self._grid[cell + 1] - self._grid[cell])

    def step(self, level, charge):
        """Output after phase 2, from the output before it and the charge q brought by the capacitors."""
        target = level + self.summing_error(level) + charge / self.feedback_f
        settled = float(np.interp(target, self._balance, self._grid))
        return settled - self.settling_error(settled - level)

    def settling_error(self, change):
        """Part of an output change not reached by the end of phase 2: slewing, then one pole."""
        size = abs(change)
        knee = self.slew_v_per_s * self.tau_s
        if size <= knee:
            return change * math.exp(-PHASE2_S / self.tau_s)
        slewing = size / self.slew_v_per_s - self.tau_s
        if slewing >= PHASE2_S:
            return math.copysign(size - self.slew_v_per_s * PHASE2_S, change)
        return math.copysign(knee * math.exp(-(PHASE2_S - slewing) / self.tau_s), change)


@dataclass
class Chopped:
    """OTA1 inside its choppers: its offset in state B and the chopped devices' input noise
    density on the frequencies of OTA1's noise."""
    offset_b_v: float
    noise_v2_hz: np.ndarray


@dataclass
class Parameters:
    first: Integrator
    second: Integrator
    comparator_offset_v: float
    temperature_c: float
    noise: dict
    chopped: Chopped | None = None

    def __post_init__(self):
        if not math.isfinite(self.comparator_offset_v):
            raise ModelError("comparator_offset_v is not finite")
        try:
            self.temperature_c = float(self.temperature_c)
        except (TypeError, ValueError):
            raise ModelError(f"the temperature temperature_c is not a number: {self.temperature_c!r}") from None
        if not (math.isfinite(self.temperature_c) and self.temperature_c > -ZERO_CELSIUS):
            raise ModelError(f"the temperature temperature_c must be finite and above absolute zero, "
                             f"not {self.temperature_c} C")
        self.noise = {stage: noise_figures(stage, *figures) for stage, figures in self.noise.items()}
        if self.chopped is not None:
            self.chopped = chopped_figures(self.chopped, self.noise.get("ota1"))

    @classmethod
    def from_blocks(cls, figures, temperature_c):
        """The model's parameters from the block simulations' figures (a flat dict).

        The blocks give each offset as the input at which the output nulls (v(xp) - v(xn) of an
        OTA, the comparator's input at its flip). Cs feeds the inverting input and the bit is
        high above the flip, so the model's offsets are their negatives.
        """
        for name in SCALARS:
            if name not in figures:
                raise ModelError(f"the block figure {name} is missing")
            try:
                number = float(figures[name])
            except (TypeError, ValueError):
                raise ModelError(f"the block figure {name} is not a number: {figures[name]!r}") from None
            if not math.isfinite(number):
                raise ModelError(f"the block figure {name} is not finite")
            if name in POSITIVE and number <= 0:
                raise ModelError(f"the block figure {name} must be positive")
        tables = {}
        for first, second in TABLES:
            for name in (first, second):
                if name not in figures:
                    raise ModelError(f"the block figure {name} is missing")
                try:
                    tables[name] = np.asarray(figures[name], dtype=float)
                except (TypeError, ValueError):
                    raise ModelError(f"the block table {name} is not numeric") from None
            if tables[first].ndim != 1 or tables[first].shape != tables[second].shape or tables[first].size < 3:
                raise ModelError(f"the block tables {first} and {second} do not pair up")
            for name in (first, second):
                if not np.all(np.isfinite(tables[name])):
                    raise ModelError(f"the block table {name} holds a value that is not finite")
        get = lambda name: float(figures[name])
        first = Integrator(get("cs1_f"), 0.0, get("cf1_f"), tables["ota1_level_v"], tables["ota1_gain"],
                           get("ota1_slew_v_per_s"), get("ota1_tau_s"), -get("ota1_offset_v"), "ota1",
                           get("cp1_f"))
        second = Integrator(get("cs2_f"), get("cd2_f"), get("cf2_f"), tables["ota2_level_v"], tables["ota2_gain"],
                            get("ota2_slew_v_per_s"), get("ota2_tau_s"), -get("ota2_offset_v"), "ota2")
        noise = {stage: (tables[f"{stage}_noise_hz"], tables[f"{stage}_noise_v2_hz"],
                         get(f"{stage}_noise_bandwidth_hz")) for stage in ("ota1", "ota2")}

        # OTA1 inside its choppers
        for name in CHOPPED:
            if name not in figures:
                raise ModelError(f"the block figure {name} is missing")
        try:
            offset_b = float(figures["ota1_offset_b_v"])
            inside = np.asarray(figures["ota1_chopped_noise_v2_hz"], dtype=float)
        except (TypeError, ValueError):
            raise ModelError("the block figure ota1_offset_b_v or ota1_chopped_noise_v2_hz is not numeric") from None
        chopped = Chopped(-offset_b, inside)
        return cls(first, second, -get("comparator_offset_v"), temperature_c, noise, chopped)

    @classmethod
    def ideal(cls, a1=0.25, a2=0.5, b2=0.25):
        """The ideal loop: gain 1e12, instant settling, no offset, no noise."""
        levels = np.array([-2.0, 0.0, 2.0])
        gains = np.full(3, 1e12)
        first = Integrator(a1, 0.0, 1.0, levels, gains, 1e12, 1e-15, 0.0, "ota1")
        second = Integrator(a2, b2, 1.0, levels, gains, 1e12, 1e-15, 0.0, "ota2")
        return cls(first, second, 0.0, 27.0, {})


def noise_figures(stage, frequency, psd, bandwidth):
    """An OTA's input noise density against frequency and its loop's noise bandwidth, checked."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    bandwidth = float(bandwidth)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != psd.shape:
        raise ModelError(f"{stage}_noise_hz and {stage}_noise_v2_hz are missing or differ in length")
    if not (np.all(np.isfinite(frequency)) and frequency[0] > 0 and np.all(np.diff(frequency) > 0)):
        raise ModelError(f"{stage}_noise_hz must be positive, finite and rising")
    if not (np.all(np.isfinite(psd)) and np.all(psd > 0)):
        raise ModelError(f"{stage}_noise_v2_hz holds a density that is not positive and finite")
    if not np.any((frequency >= FLOOR_BAND[0]) & (frequency <= FLOOR_BAND[1])):
        raise ModelError(f"{stage}_noise_hz has no point from {FLOOR_BAND[0]:g} to {FLOOR_BAND[1]:g} Hz "
                         "to read the white floor from")
    if not (math.isfinite(bandwidth) and bandwidth > 0):
        raise ModelError(f"{stage}_noise_bandwidth_hz must be positive and finite")
    return frequency, psd, bandwidth


def chopped_figures(chopped, ota1):
    """The chopped part of OTA1, checked against OTA1's noise figures (frequency, psd, bandwidth)."""
    if not math.isfinite(chopped.offset_b_v):
        raise ModelError("ota1_offset_b_v is not finite")
    if ota1 is None:
        raise ModelError("the parameters hold a chopped part but no noise figures for ota1")
    inside = np.asarray(chopped.noise_v2_hz, dtype=float)
    psd = ota1[1]
    if inside.shape != psd.shape:
        raise ModelError("ota1_chopped_noise_v2_hz and ota1_noise_v2_hz differ in length")
    if not (np.all(np.isfinite(inside)) and np.all(inside >= 0)):
        raise ModelError("ota1_chopped_noise_v2_hz holds a density that is negative or not finite")
    if np.any(inside > psd * (1 + 1e-6)):
        raise ModelError("ota1_chopped_noise_v2_hz exceeds OTA1's whole density")
    return Chopped(float(chopped.offset_b_v), np.minimum(inside, psd))


def flicker_sequence(frequency, psd, floor, cycles, rng):
    """A sampled sequence whose one-sided spectrum is the part of psd above its white floor.

    Below the lowest simulated frequency the density is carried on as 1/f. Each FFT bin gets a
    complex Gaussian with variance psd N fs / 2, so the sequence's variance is the integral of
    the density from fs/N to fs/2.
    """
    frequency = np.asarray(frequency, dtype=float)
    excess = np.maximum(np.asarray(psd, dtype=float) - floor, 1e-300)
    bins = np.fft.rfftfreq(cycles, 1 / FS)[1:]
    inside = np.exp(np.interp(np.log(np.clip(bins, frequency[0], frequency[-1])),
                              np.log(frequency), np.log(excess)))
    density = np.where(bins < frequency[0], excess[0] * frequency[0] / bins, inside)
    scale = np.sqrt(density * cycles * FS / 4)
    spectrum = np.zeros(cycles // 2 + 1, dtype=complex)
    spectrum[1:] = scale * (rng.standard_normal(bins.size) + 1j * rng.standard_normal(bins.size))
    return np.fft.irfft(spectrum, cycles)


def sampled_noise(frequency, psd, bandwidth, ktc, referral, cycles, rng):
    """One OTA's input noise sampled once a clock, with the kT/C noise ktc added to its white part."""
    floor = white_floor(frequency, psd, *FLOOR_BAND)
    white = rng.standard_normal(cycles) * math.sqrt(ktc + (referral ** 2) * floor * bandwidth)
    return white + referral * flicker_sequence(frequency, psd, floor, cycles, rng)


def noise_sequences(params, cycles, seed, chop=False):
    """Input-referred noise in V from one seeded generator: e1 outside OTA1's choppers (k1 + u1),
    e1 inside them (w1), and e2.

    Unchopped, e1 is drawn whole from OTA1's total spectrum and w1 is zero, so that an unchopped
    run draws the same numbers whether or not the chopped part is known.
    """
    for stage in ("ota1", "ota2"):
        if stage not in params.noise:
            raise ModelError(f"the parameters hold no noise figures for {stage}")
    if chop and params.chopped is None:
        raise ModelError("the parameters hold no chopped part of OTA1")
    rng = np.random.default_rng(seed)
    kelvin = params.temperature_c + ZERO_CELSIUS
    first, second = params.first, params.second

    # an OTA's input noise reaches the summing node through all its capacitors
    ktc1 = 4 * BOLTZMANN * kelvin / first.sample_f
    referral1 = (first.sample_f + first.dac_f) / first.sample_f
    frequency, psd, bandwidth = params.noise["ota1"]
    if chop:
        inside_psd = params.chopped.noise_v2_hz
        outside = sampled_noise(frequency, np.maximum(psd - inside_psd, 0.0), bandwidth, ktc1, referral1, cycles, rng)
        inside = sampled_noise(frequency, inside_psd, bandwidth, 0.0, referral1, cycles, rng)
    else:
        outside = sampled_noise(frequency, psd, bandwidth, ktc1, referral1, cycles, rng)
        inside = np.zeros(cycles)

    ktc2 = 4 * BOLTZMANN * kelvin * (second.sample_f + second.dac_f) / second.sample_f ** 2
    referral2 = (second.sample_f + second.dac_f) / second.sample_f
    second_noise = sampled_noise(*params.noise["ota2"], ktc2, referral2, cycles, rng)
    return outside, inside, second_noise


def chopper_sign(cycles, chop):
    """c[n]: +1 in state A and -1 in state B, alternating from state A when chopped."""
    if not chop:
        return np.ones(cycles, dtype=int)
    return 1 - 2 * (np.arange(cycles) % 2)


def run(params, vin, cycles, noise=False, seed=1, chop=False):
    """Bitstream (+1/-1) of `cycles` clocks from reset for an input vin (V, scalar or per clock),
    with both integrators' outputs before each decision. With chop, OTA1's choppers alternate
    from state A at the first clock."""
    vin = np.asarray(vin, dtype=float)
    if vin.ndim > 1 or vin.size not in (1, cycles):
        raise ModelError(f"the input vin holds {vin.size} values for {cycles} clocks")
    vin = np.broadcast_to(vin, (cycles,))
    if not np.all(np.isfinite(vin)):
        raise ModelError(f"the input vin is not finite at clock {int(np.argmin(np.isfinite(vin)))}")
    if chop and params.chopped is None:
        raise ModelError("the parameters hold no chopped part of OTA1")
    sign = chopper_sign(cycles, chop)
    if noise:
        outside, inside, e2 = noise_sequences(params, cycles, seed, chop)
        e1 = outside + sign * inside
    else:
        e1 = e2 = np.zeros(cycles)
    first, second = params.first, params.second
    offset_b = params.chopped.offset_b_v if chop else first.offset_v
    vos1 = np.where(sign > 0, first.offset_v, offset_b)
    vos2, vc = second.offset_v, params.comparator_offset_v
    v1 = v2 = 0.0
    bits = np.empty(cycles, dtype=int)
    out1, out2 = np.empty(cycles), np.empty(cycles)
    for n in range(cycles):
        out1[n], out2[n] = v1, v2
        y = 1 if v2 + vc >= 0 else -1
        bits[n] = y
        charge1 = first.sample_f * (vin[n] + vos1[n] + e1[n] - VREF * y)
        charge2 = second.sample_f * (v1 + vos2 + e2[n]) - second.dac_f * VREF * y
        v1, v2 = first.step(v1, charge1), second.step(v2, charge2)
    return bits, out1, out2


def simulate(params, vin, cycles, noise=False, seed=1, chop=False):
    """The bitstream alone."""
    return run(params, vin, cycles, noise, seed, chop)[0]
