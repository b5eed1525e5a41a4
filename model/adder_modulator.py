"""Behavioural model of the adder modulator, one function a block."""

from dataclasses import dataclass, field, replace

import numpy as np

BOLTZMANN = 1.380649e-23
CLOCK_HZ = 1.28e6
OSR = 64
FULL_SCALE = 0.8
LEVELS = 8
ELEMENTS = 7
# one DAC element moves V by FS/8 = 0.1 V
ELEMENT_STEP = FULL_SCALE / LEVELS


@dataclass
class Parameters:
    """Everything the model takes from the circuit. The defaults are the ideal loop."""

    # integrator 1: OTA1, Cs1 = Cf1, seven DAC elements of Cs1/8
    cs1: float = 2e-12
    cf1: float = 2e-12
    cd: float = 250e-15
    cp1: float = 0.0
    gain1: float = np.inf
    tau1: float = 0.0
    slew1: float = np.inf
    swing1: float = np.inf

    # integrator 2: OTA2, Cs2 = Cf2
    cs2: float = 250e-15
    cf2: float = 250e-15
    cp2: float = 0.0
    gain2: float = np.inf
    tau2: float = 0.0
    slew2: float = np.inf
    swing2: float = np.inf

    # input branch of integrator 1: u -> u + a2 u^2 + a3 u^3, from a transistor sine transient
    input_a2: float = 0.0
    input_a3: float = 0.0

    # time that each integrator has to settle in phase 1
    phase_s: float = 385e-9

    # passive adder: weights relative to U's, top-plate attenuation, four 100 fF units a side
    weight_x1: float = 2.0
    weight_x2: float = 1.0
    attenuation: float = 1.0
    cu: float = 100e-15

    # comparator, referred to its own input (the top plates)
    comparator_offset: float = 0.0
    comparator_noise: float = 0.0
    # decision-dependent threshold error at the comparator, drawn afresh for every decision
    threshold_error: float = 0.0

    # relative errors of the seven DAC elements
    dac_errors: np.ndarray = field(default_factory=lambda: np.zeros(ELEMENTS))

    # noise: kT/C at this temperature, and OTA1's input-referred noise from .noise
    noise: bool = False
    temperature_k: float = 300.15
    ota1_noise_inband_v2: float = 0.0
    ota1_noise_white_v2_per_hz: float = 0.0

    @classmethod
    def from_blocks(cls, blocks, temperature_c):
        """Parameters from the block simulations at a corner (keys as benches/blocks.py returns them)."""
        return cls(
            cp1=blocks["ota1_cp_f"],
            gain1=10 ** (blocks["ota1_gain_db"] / 20),
            tau1=blocks["int1_tau_s"],
            slew1=blocks["int1_slew_v_per_s"],
            swing1=blocks["ota1_swing_v"],
            gain2=10 ** (blocks["ota2_gain_db"] / 20),
            tau2=blocks["int2_tau_s"],
            slew2=blocks["int2_slew_v_per_s"],
            swing2=blocks["ota2_swing_v"],
            weight_x1=blocks["adder_weight_x1"],
            weight_x2=blocks["adder_weight_x2"],
            attenuation=blocks["adder_attenuation"],
            comparator_offset=blocks["comparator_offset_v"],
            comparator_noise=blocks["comparator_noise_v"],
            noise=True,
            temperature_k=temperature_c + 273.15,
            ota1_noise_inband_v2=blocks["ota1_noise_inband_v2"],
            ota1_noise_white_v2_per_hz=blocks["ota1_noise_white_v2_per_hz"],
            input_a2=blocks["input_a2"],
            input_a3=blocks["input_a3"],
        )

    def with_mismatch(self, generator, dac_sigma, weight_sigma, offset_sigma):
        """A copy with one draw of capacitor mismatch and comparator offset."""
        return replace(
            self,
            dac_errors=self.dac_errors + generator.normal(0.0, dac_sigma, ELEMENTS),
            weight_x1=self.weight_x1 * (1 + generator.normal(0.0, weight_sigma)),
            weight_x2=self.weight_x2 * (1 + generator.normal(0.0, weight_sigma)),
            comparator_offset=self.comparator_offset + generator.normal(0.0, offset_sigma),
        )


# noise of each block, as the standard deviation of one sample

def ota1_referral(p):
    """OTA1's input noise reaches U multiplied by (Cs1 + 7 Cd)/Cs1.

    Cp1 stays on the summing node in both phases, so its charge is only differenced and it does
    not add to the factor.
    """
    return (p.cs1 + ELEMENTS * p.cd) / p.cs1


def integrator1_variances(p):
    """Variance of one sample at U from each noise source of integrator 1.

    kT/C counts Cs1 and the DAC in both phases. OTA1's sampled thermal part is its white floor over
    the closed loop's noise bandwidth 1/(4 tau1). Its in-band part is the excess over that floor
    from 10 Hz to 10 kHz, spread white over the Nyquist band. Both come from .noise of the OTA alone.
    """
    if not p.noise:
        return {"ktc1": 0.0, "ota1_thermal": 0.0, "ota1_flicker": 0.0}
    referred = ota1_referral(p) ** 2
    sampled = p.ota1_noise_white_v2_per_hz / (4 * p.tau1) if p.tau1 > 0 else 0.0
    excess = max(p.ota1_noise_inband_v2 - p.ota1_noise_white_v2_per_hz * (10e3 - 10), 0.0)
    return {
        "ktc1": 4 * BOLTZMANN * p.temperature_k * (p.cs1 + ELEMENTS * p.cd) / p.cs1**2,
        "ota1_thermal": referred * sampled,
        "ota1_flicker": referred * excess * OSR,
    }


def integrator1_noise(p):
    """Standard deviation of integrator 1's noise in one sample, referred to U."""
    return float(np.sqrt(sum(integrator1_variances(p).values())))


def integrator2_noise(p):
    """kT/C of Cs2 in both phases, referred to X1."""
    if not p.noise:
        return 0.0
    return float(np.sqrt(4 * BOLTZMANN * p.temperature_k / p.cs2))


def adder_noise(p):
    """kT/C of the floating top plates, referred to Y."""
    if not p.noise:
        return 0.0
    top = 4 * p.cu
    return float(4 / p.attenuation * np.sqrt(2 * BOLTZMANN * p.temperature_k / top))


def noise_budget(p):
    """In-band noise power (V^2) of each source, referred to U, from the equations above.

    Integrator 1's sources are white over the Nyquist band, so 1/OSR of each falls in the band.
    Integrator 2's kT/C is first-order shaped by integrator 1 and the adder's and the comparator's
    noise second-order shaped by the loop, which leaves pi^2/(3 OSR^3) and pi^4/(5 OSR^5).
    """
    budget = {name: variance / OSR for name, variance in integrator1_variances(p).items()}
    budget["ktc2"] = integrator2_noise(p) ** 2 * np.pi**2 / (3 * OSR**3)
    comparator = 4 / p.attenuation * p.comparator_noise if p.noise else 0.0
    budget["adder_and_comparator"] = (adder_noise(p) ** 2 + comparator**2) * np.pi**4 / (5 * OSR**5)
    return budget


# blocks

def input_branch(u, p):
    """U as integrator 1's input branch hands it over, with the branch's measured HD2 and HD3."""
    return u + p.input_a2 * u**2 + p.input_a3 * u**3


def settle(step, tau, slew, time):
    """Output change of a one-pole amplifier with a slew limit after the given time.

    It slews while the exponential would ask for more than the slew rate, then settles linearly
    from where slewing ended.
    """
    if tau <= 0.0:
        return step
    magnitude = abs(step)
    if magnitude <= slew * tau:
        return step * (1 - np.exp(-time / tau))
    slewing = magnitude / slew - tau
    if slewing >= time:
        return np.copysign(slew * time, step)
    return np.copysign(magnitude - slew * tau * np.exp(-(time - slewing) / tau), step)


def integrator(state, sample, p_gain, cs, cf, cp, tau, slew, swing, phase_s, extra_input=0.0):
    """One phase 1 of a delaying SC integrator with finite gain, settling and clipping.

    With DC gain A, charge conservation gives out(n+1) = pole out(n) + gain (Cs/Cf) in(n), where
    pole = (1 + 1/A)/(1 + (1 + Cin/Cf)/A) and gain = 1/(1 + (1 + Cin/Cf)/A). extra_input is
    capacitance on the summing node beyond Cs (the DAC).
    """
    loading = (1 + (cs + extra_input + cp) / cf) / p_gain
    pole = (1 + 1 / p_gain) / (1 + loading)
    gain = 1 / (1 + loading)
    target = pole * state + gain * (cs / cf) * sample
    moved = state + settle(target - state, tau, slew, phase_s)
    return float(np.clip(moved, -swing, swing))


def integrator1(x1, u, v, p):
    """X1 after phase 1: U sampled in the last phase 2 less the DAC's level."""
    return integrator(x1, u - v, p.gain1, p.cs1, p.cf1, p.cp1, p.tau1, p.slew1, p.swing1, p.phase_s,
                      extra_input=ELEMENTS * p.cd)


def integrator2(x2, x1, p):
    """X2 after phase 1: X1 sampled in the last phase 2."""
    return integrator(x2, x1, p.gain2, p.cs2, p.cf2, p.cp2, p.tau2, p.slew2, p.swing2, p.phase_s)


def passive_adder(u, x1, x2, p):
    """Y = U + 2 X1 + X2 with the drawn weights, as the quantizer sees it (referred to U)."""
    return u + p.weight_x1 * x1 + p.weight_x2 * x2


def sar_quantizer(y, p, generator=None):
    """Three decisions on Y: the sign, then +-FS/2, then +-FS/4 from there. Returns the code.

    Top-plate parasitics attenuate Y and the reference steps alike, so the thresholds stay exact
    in Y and only the comparator's own offset, noise and threshold errors grow by 4/attenuation.
    """
    referred = 4 / p.attenuation
    threshold = 0.0
    code = 0
    for bit, step in ((4, FULL_SCALE / 2), (2, FULL_SCALE / 4), (1, 0.0)):
        error = p.comparator_offset
        if generator is not None:
            error += generator.normal(0.0, p.comparator_noise) if p.comparator_noise else 0.0
            error += generator.normal(0.0, p.threshold_error) if p.threshold_error else 0.0
        if y > threshold + referred * error:
            code += bit
            threshold += step
        else:
            threshold -= step
    return code


def dwa_dac(code, pointer, p):
    """Level of integrator 1's DAC for the code, and the next pointer.

    The code selects code elements from the pointer on, which go to VREFP, and the rest go to
    VREFN. Each element moves the level by FS/8 times (1 + its error).
    """
    selected = (pointer + np.arange(code)) % ELEMENTS
    signs = -np.ones(ELEMENTS)
    signs[selected] = 1.0
    level = ELEMENT_STEP * float(np.sum(signs * (1 + p.dac_errors)))
    return level, (pointer + code) % ELEMENTS


def ideal_level(code):
    """Output level (2k - 7) FS/8 of a code, in volts."""
    return ELEMENT_STEP * (2 * np.asarray(code) - (LEVELS - 1))


# the closed loop

def run(adder_input, integrator_input, p, seed=0):
    """Closed loop over the input as the adder samples it and as integrator 1 samples it
    half a period later. Returns codes, X1 and X2 at each sampling edge (volts, differential)."""
    generator = np.random.default_rng(seed)
    cycles = len(adder_input)
    noise1, noise2, noise_adder = integrator1_noise(p), integrator2_noise(p), adder_noise(p)
    codes = np.zeros(cycles, dtype=int)
    x1s = np.zeros(cycles)
    x2s = np.zeros(cycles)
    x1 = x2 = 0.0
    pointer = 0
    for n in range(cycles):
        x1s[n], x2s[n] = x1, x2

        y = passive_adder(adder_input[n], x1, x2, p)
        if noise_adder:
            y += generator.normal(0.0, noise_adder)
        codes[n] = sar_quantizer(y, p, generator)
        v, pointer = dwa_dac(codes[n], pointer, p)

        u = input_branch(integrator_input[n], p) + (generator.normal(0.0, noise1) if noise1 else 0.0)
        held = x1 + (generator.normal(0.0, noise2) if noise2 else 0.0)
        x1, x2 = integrator1(x1, u, v, p), integrator2(x2, held, p)
    return codes, x1s, x2s


def tone(cycles, amplitude, cycles_per_sample, phase=0.0):
    """Input as the adder samples it at each edge and as integrator 1 samples it half a period later."""
    n = np.arange(cycles)
    angle = 2 * np.pi * cycles_per_sample
    return (amplitude * np.sin(angle * n + phase), amplitude * np.sin(angle * (n + 0.5) + phase))


def replay(integrator_input, codes, x1, x2, p, reload=8):
    """The model's integrators driven by a run's own input and codes.

    Both states are reloaded from the run's X1 and X2 every reload cycles. Returns the model's X1
    and X2 and a mask of the replayed samples (those not reloaded).
    """
    integrator_input, codes, x1, x2 = (np.asarray(values) for values in (integrator_input, codes, x1, x2))
    cycles = len(codes)
    if not (len(integrator_input) == len(x1) == len(x2) == cycles) or cycles < 2:
        raise ValueError("replay needs equal numbers of inputs, codes, X1 and X2 samples, at least two")
    levels = ideal_level(codes)
    model1 = np.zeros(cycles)
    model2 = np.zeros(cycles)
    replayed = np.ones(cycles, dtype=bool)
    for n in range(cycles):
        if n % reload == 0:
            model1[n], model2[n] = x1[n], x2[n]
            replayed[n] = False
        else:
            model1[n] = integrator1(model1[n - 1], input_branch(integrator_input[n - 1], p), levels[n - 1], p)
            model2[n] = integrator2(model2[n - 1], model1[n - 1], p)
    return model1, model2, replayed


def replayed_samples(model, transistors, mask):
    """The masked samples of both records and the transistors' RMS over them."""
    model = np.asarray(model, dtype=float)[mask]
    transistors = np.asarray(transistors, dtype=float)[mask]
    if model.size == 0:
        raise ValueError("no replayed samples")
    reference = np.sqrt(np.mean(transistors**2))
    if reference == 0.0:
        raise ValueError("the transistors' integrator output is zero")
    return model, transistors, reference


def rms_difference_pct(model, transistors, mask):
    """100 RMS(model - transistors)/RMS(transistors) over the masked samples."""
    model, transistors, reference = replayed_samples(model, transistors, mask)
    return float(100 * np.sqrt(np.mean((model - transistors) ** 2)) / reference)


def rms_error_pct(model, transistors, mask):
    """100 |RMS(model)/RMS(transistors) - 1| over the masked samples."""
    model, _, reference = replayed_samples(model, transistors, mask)
    return float(100 * abs(np.sqrt(np.mean(model**2)) / reference - 1))
