# =============================================================================
# cavrange/model.py
# Error and noise model of the three-stage pipeline
# =============================================================================

"""Model of cavrange from block figures. Every parameter comes from a block
simulation at one corner (cavrange.modelbench writes them as JSON); only the
physical constants and the full scale, rate and mantissa width are fixed."""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import FULL_SCALE, MAX_EXPONENT

BOLTZMANN = 1.380649e-23
MANTISSA_BITS = 8
NOMINAL_GAINS = [(1, 4), (1, 4), (1, 2)]
SINE_POINTS = 4096
SINE_CYCLES = 127
NOISE_SEED = 1


class ModelError(ValueError):
    """A block figure that is missing, garbled or out of its physical range."""


# -----------------------------------------------------------------------------
# Block figures
# -----------------------------------------------------------------------------


@dataclass(frozen=True)
class Capacitances:
    """Capacitance on one summing node, F, averaged over the two sides.

    Each coupling holds the value to its own side's node less the value to
    the other side's node. total is everything on the summing node, the OTA
    gate included, plus the coupling between the two summing nodes."""
    sampling: float
    feedback: float
    output: float
    input: float
    total: float

    def check(self, name):
        if not (self.sampling > 0 and self.feedback > 0):
            raise ModelError(f"{name}: sampling and feedback capacitance must be positive")
        if self.total < self.sampling + self.feedback + self.output + self.input:
            raise ModelError(f"{name}: total summing-node capacitance is below the sum of its parts")


@dataclass(frozen=True)
class Amplifier:
    """Static transfer of an OTA: the differential input that holds each differential output."""
    output: tuple
    input: tuple

    def check(self, name):
        output, held = np.asarray(self.output, float), np.asarray(self.input, float)
        if output.ndim != 1 or len(output) < 3 or output.shape != held.shape:
            raise ModelError(f"{name}: the OTA transfer needs at least three points of output and input")
        if not (np.all(np.isfinite(output)) and np.all(np.isfinite(held))):
            raise ModelError(f"{name}: the OTA transfer holds a value that is not finite")
        if np.any(np.diff(output) <= 0):
            raise ModelError(f"{name}: the OTA output does not rise along its transfer")

    def input_for(self, output):
        return np.interp(output, np.asarray(self.output, float), np.asarray(self.input, float))

    def gain_at(self, output, step=0.02):
        rise = self.input_for(output + step / 2) - self.input_for(output - step / 2)
        return math.inf if rise == 0 else step / rise


# infinite gain: no input is needed for any output
IDEAL_AMPLIFIER = Amplifier(output=(-1.0, 0.0, 1.0), input=(0.0, 0.0, 0.0))


@dataclass(frozen=True)
class Stage:
    """One stage's block figures at one corner.

    settling and injection are fractions of the stage slope at high gain,
    read from the stage's transient in its own feedback network. injection is
    what the settled slope holds beyond the capacitor and OTA equation, charge
    injection first among it. Noise terms
    are V^2: kT/C at the stage input, OTA and switches at the stage output."""
    name: str
    capacitances: Capacitances
    amplifier: Amplifier
    threshold: float
    settling: float = 0.0
    injection: float = 0.0
    output_offset: float = 0.0
    comparator_offset: float = 0.0
    sampling_noise: float = 0.0
    amplify_noise_high: float = 0.0
    amplify_noise_low: float = 0.0

    def check(self):
        self.capacitances.check(self.name)
        self.amplifier.check(self.name)
        if not self.threshold > 0:
            raise ModelError(f"{self.name}: threshold must be positive")
        for name in ("settling", "injection"):
            if abs(getattr(self, name)) > 0.1:
                raise ModelError(f"{self.name}: {name} of {getattr(self, name)} is not a small fraction")
        for name in ("sampling_noise", "amplify_noise_high", "amplify_noise_low"):
            if getattr(self, name) < 0:
                raise ModelError(f"{self.name}: {name} cannot be negative")


# -----------------------------------------------------------------------------
# One stage
# -----------------------------------------------------------------------------


def ratio_gain(stage, high=True):
    """Closed-loop gain of the capacitor ratio alone, (C_S + C_F) / C_F at high gain."""
    caps = stage.capacitances
    return (caps.sampling + caps.feedback) / caps.feedback if high else 1.0


def feedback_factor(stage, high=True):
    caps = stage.capacitances
    feedback = caps.feedback + caps.output + (0 if high else caps.sampling)
    return feedback / caps.total


def amplify(stage, level, high=True, amplifier=None):
    """Output at the end of a fully settled amplify phase, from charge conservation.

    A charge sampled on the summing node is shared at the end of the amplify
    phase between C_F (bottom plate on the output), C_S (on vcm, or on the
    output at gain 1), the couplings to output and input, and the rest of the
    node, which holds the OTA's own input voltage:
        vout (C_F + C_o [+ C_S]) = vin (C_S + C_F + C_i) - vid(vout) C_total
    The stage input is back at zero by then in the bench's order of levels."""
    caps = stage.capacitances
    amplifier = amplifier or stage.amplifier
    gathered = caps.sampling + caps.feedback + caps.input
    feedback = caps.feedback + caps.output + (0 if high else caps.sampling)
    output = level * gathered / feedback
    for _ in range(50):
        updated = (level * gathered - amplifier.input_for(output) * caps.total) / feedback
        if abs(updated - output) < 1e-12:
            break
        output = updated
    return updated


def slope(stage, level, high=True, amplifier=None):
    """Static slope of one stage between +level and -level."""
    return (amplify(stage, level, high, amplifier) - amplify(stage, -level, high, amplifier)) / (2 * level)


def terms(stage, level):
    """Each contribution to one stage's high-gain slope error against its nominal gain, %."""
    nominal = NOMINAL_GAINS[int(stage.name[-1]) - 1][1] if stage.name[-1].isdigit() else ratio_gain(stage)
    ideal = slope(stage, level, amplifier=IDEAL_AMPLIFIER)
    real = slope(stage, level)
    return {"ratio": 100 * (ratio_gain(stage) / nominal - 1),
            "couplings": 100 * (ideal / ratio_gain(stage) - 1),
            "finite_gain": 100 * (real / ideal - 1),
            "settling": 100 * stage.settling,
            "injection": 100 * stage.injection}


def held(stage, level, high=True):
    """Held output of one stage for one input level.

    Settling and injection were measured at high gain only, so they scale the
    high-gain slope and leave gain 1 with its static equation."""
    output = amplify(stage, level, high)
    if high:
        output *= (1 + stage.settling) * (1 + stage.injection)
    return output + stage.output_offset * (ratio_gain(stage, high) / ratio_gain(stage))


def decides_high(stage, level):
    """The window: high gain while the stage input lies inside its threshold."""
    return abs(level + stage.comparator_offset) < stage.threshold


# -----------------------------------------------------------------------------
# Pipeline
# -----------------------------------------------------------------------------


@dataclass
class Pipeline:
    stages: list
    temperature: float = 300.0
    source: dict = field(default_factory=dict)

    def __post_init__(self):
        if len(self.stages) != 3:
            raise ModelError("the pipeline needs exactly three stages")
        for stage in self.stages:
            stage.check()

    def run(self, level, path=None):
        """Held output, exponent and stage decisions for one input level."""
        decisions = []
        signal = level
        for index, stage in enumerate(self.stages):
            high = decides_high(stage, signal) if path is None else path[index]
            decisions.append(high)
            signal = held(stage, signal, high)
        exponent = 2 * decisions[0] + 2 * decisions[1] + decisions[2]
        return signal, exponent, tuple(decisions)

    def segment_error_pct(self, level, exponent, path=None):
        """Signed error of the slope between +level and -level against 2^e."""
        if path is None:
            path = self.run(level)[2]
        positive, chosen, _ = self.run(level, path)
        negative, _, _ = self.run(-level, path)
        if chosen != exponent:
            raise ModelError(f"a path of exponent {chosen} cannot give segment {exponent}")
        return 100 * ((positive - negative) / (2 * level) / 2**exponent - 1)

    def gain32_error_pct(self, level):
        return self.segment_error_pct(level, MAX_EXPONENT, (True, True, True))

    # -------------------------------------------------------------------------
    # Noise
    # -------------------------------------------------------------------------

    def noise_v2(self, path):
        """Input-referred noise of one path, V^2: kT/C of each stage plus its OTA, over the gain ahead."""
        total = 0.0
        ahead = 1.0
        for stage, high in zip(self.stages, path):
            gain = ratio_gain(stage, high)
            amplify_noise = stage.amplify_noise_high if high else stage.amplify_noise_low
            total += (stage.sampling_noise + amplify_noise / gain**2) / ahead**2
            ahead *= gain
        return total

    def quantisation_v2(self, exponent):
        step = 2 * FULL_SCALE / 2**MANTISSA_BITS
        return step**2 / 12 / 4**exponent

    def dynamic_range_db(self):
        """Full-scale sine over gain-32 noise with the ideal mantissa."""
        floor = self.noise_v2((True, True, True)) + self.quantisation_v2(MAX_EXPONENT)
        return 20 * math.log10(FULL_SCALE / math.sqrt(2) / math.sqrt(floor))

    # -------------------------------------------------------------------------
    # Sine
    # -------------------------------------------------------------------------

    def sndr_db(self, amplitude, seed=NOISE_SEED):
        """SNDR of a coherent sine through the model and the ideal mantissa.

        Each sample takes its own path, gets that path's input-referred noise
        from a seeded generator, is quantised to the mantissa over full scale
        and divided by 2^e. The error is what a sine fit at the known
        frequency leaves."""
        generator = np.random.default_rng(seed)
        phase = 2 * np.pi * SINE_CYCLES * np.arange(SINE_POINTS) / SINE_POINTS + 0.1
        levels = amplitude * np.sin(phase)
        noise = generator.standard_normal(SINE_POINTS)
        step = 2 * FULL_SCALE / 2**MANTISSA_BITS
        rebuilt = np.empty(SINE_POINTS)
        for index, level in enumerate(levels):
            _, _, path = self.run(level)
            noisy = level + noise[index] * math.sqrt(self.noise_v2(path))
            output, exponent, _ = self.run(noisy, path)
            code = np.clip(np.round(output / step), -2**(MANTISSA_BITS - 1), 2**(MANTISSA_BITS - 1) - 1)
            rebuilt[index] = code * step / 2**exponent
        basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones(SINE_POINTS)])
        fit, *_ = np.linalg.lstsq(basis, rebuilt, rcond=None)
        residual = rebuilt - basis @ fit
        signal = (fit[0]**2 + fit[1]**2) / 2
        return 10 * math.log10(signal / np.mean(residual**2))

    def sndr_curve(self, amplitudes):
        return [(float(amplitude), self.sndr_db(amplitude)) for amplitude in amplitudes]


# -----------------------------------------------------------------------------
# Block figures from a recorded run
# -----------------------------------------------------------------------------

STAGE_KEYS = ["capacitances", "amplifier", "threshold", "settling", "injection", "output_offset",
              "sampling_noise", "amplify_noise_high", "amplify_noise_low"]


def from_figures(figures):
    """Pipeline from the block figures of a model-bench run (a dict as its JSON holds it)."""
    if not isinstance(figures, dict) or not isinstance(figures.get("stages"), list):
        raise ModelError("block figures need a list of stages")
    stages = []
    for index, entry in enumerate(figures["stages"]):
        name = f"stage {index + 1}"
        if not isinstance(entry, dict):
            raise ModelError(f"{name}: block figures are not a table")
        missing = [key for key in STAGE_KEYS if key not in entry]
        if missing:
            raise ModelError(f"{name}: block figures lack {', '.join(missing)}")
        try:
            capacitances = Capacitances(**{key: float(value) for key, value in entry["capacitances"].items()})
            amplifier = Amplifier(tuple(map(float, entry["amplifier"]["output"])),
                                  tuple(map(float, entry["amplifier"]["input"])))
            scalars = {key: float(entry[key]) for key in STAGE_KEYS[2:]}
            scalars["comparator_offset"] = float(entry.get("comparator_offset", 0.0))
        except (TypeError, ValueError, KeyError, AttributeError) as error:
            raise ModelError(f"{name}: block figures are garbled ({error})") from None
        for key, value in scalars.items():
            if not math.isfinite(value):
                raise ModelError(f"{name}: {key} is not finite")
        stages.append(Stage(name, capacitances, amplifier, **scalars))
    try:
        temperature = float(figures.get("temperature", 300.0))
    except (TypeError, ValueError):
        raise ModelError("the temperature of the block figures is garbled") from None
    return Pipeline(stages, temperature, figures.get("source", {}))


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"block figures {path} are missing")
    try:
        figures = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"block figures {path} are not JSON ({error})") from None
    return from_figures(figures)
