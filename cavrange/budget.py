# =============================================================================
# cavrange/budget.py
# Error, noise, window and power budgets
# =============================================================================

"""python3 -m cavrange.budget prints the block budgets and thresholds T1 to T3."""

import math
from dataclasses import dataclass

from . import FULL_SCALE

BOLTZMANN = 1.380649e-23
HOT = 273.15 + 85
LADDER_UNITS = 128

# -----------------------------------------------------------------------------
# Stages
# -----------------------------------------------------------------------------


@dataclass(frozen=True)
class Stage:
    name: str
    unit: float          # F, one cap_cmim unit
    sampling_units: int  # C_S
    feedback_units: int  # C_F
    summing_parasitic: float

    @property
    def sampling(self):
        return self.sampling_units * self.unit

    @property
    def feedback(self):
        return self.feedback_units * self.unit

    @property
    def high_gain(self):
        return 1 + self.sampling / self.feedback

    @property
    def beta(self):
        return self.feedback / (self.sampling + self.feedback + self.summing_parasitic)


STAGES = [Stage("stage 1", 125e-15, 6, 2, 90e-15),
          Stage("stage 2", 125e-15, 3, 1, 50e-15),
          Stage("stage 3", 250e-15, 1, 1, 60e-15)]

OTA_GAIN_DB = 74
CAP_SIGMA_PCT_UM = 1.0        # sigma(dC/C) = 1% / sqrt(area in um2)
CAP_DENSITY = 1.5e-15         # F/um2, cap_cmim
SETTLING_PCT = 0.02           # per stage
INJECTION_PCT = 0.03
SUPPLY_PCT = 0.05
RESERVE_PCT = 0.05
GAIN_LIMIT_PCT = 0.8

# -----------------------------------------------------------------------------
# Gain error at gain 32
# -----------------------------------------------------------------------------


def finite_gain_pct(stage, gain_db=OTA_GAIN_DB):
    """1 / (A beta) of the closed loop."""
    return 100 / (10 ** (gain_db / 20) * stage.beta)


def unit_sigma_pct(stage):
    return CAP_SIGMA_PCT_UM / math.sqrt(stage.unit / CAP_DENSITY)


def ratio_sigma_pct(stage):
    """sigma of the gain 1 + C_S/C_F, from separate unit draws."""
    sigma = unit_sigma_pct(stage)
    ratio = stage.sampling / stage.feedback
    spread = math.sqrt(sigma**2 / stage.sampling_units + sigma**2 / stage.feedback_units)
    return spread * ratio / stage.high_gain


def gain_budget():
    finite = sum(finite_gain_pct(stage) for stage in STAGES)
    mismatch = 3 * math.sqrt(sum(ratio_sigma_pct(stage) ** 2 for stage in STAGES))
    settling = SETTLING_PCT * len(STAGES)
    rows = {"finite OTA gain": finite, "capacitor mismatch, 3 sigma": mismatch,
            "incomplete settling": settling, "charge injection": INJECTION_PCT,
            "supply ripple": SUPPLY_PCT, "reserve": RESERVE_PCT}
    rows["sum"] = sum(rows.values())
    return rows


# -----------------------------------------------------------------------------
# Noise at gain 32, input-referred, 85 C
# -----------------------------------------------------------------------------

OTA_NOISE_UV = [87.0, 94.0, 60.0]   # each OTA and its switches in amplify, at its own stage input


def sampling_noise_uv(stage, temperature=HOT):
    """Differential kT/C of both sides, 2kT / (C_S + C_F)."""
    return 1e6 * math.sqrt(2 * BOLTZMANN * temperature / (stage.sampling + stage.feedback))


def noise_budget():
    preceding_gain = 1.0
    rows = {}
    for stage, ota in zip(STAGES, OTA_NOISE_UV):
        stage_noise = math.hypot(sampling_noise_uv(stage), ota)
        rows[stage.name] = stage_noise / preceding_gain
        preceding_gain *= stage.high_gain
    rows["total"] = math.sqrt(sum(value**2 for value in rows.values()))
    return rows


def dynamic_range_db(noise_uv, mantissa_bits=8, gain=32):
    """Full-scale sine over gain-32 noise with an ideal mantissa quantiser."""
    quantisation = 2 * FULL_SCALE / 2**mantissa_bits / math.sqrt(12) / gain
    total = math.hypot(noise_uv * 1e-6, quantisation)
    return 20 * math.log10(FULL_SCALE / math.sqrt(2) / total)


# -----------------------------------------------------------------------------
# Windows and thresholds, mV at the stage input, 4 sigma terms
# -----------------------------------------------------------------------------

LADDER_TAP_MV = 0.5
COMPARATOR_SIGMA_MV = 2.5
OWN_OFFSET_MV = 20.0                        # 4 sigma at a stage's own OTA output
PREVIOUS_OFFSET_MV = 21.0                   # 4 sigma of the previous OTA, at this stage's input
STROBE_MV = [7.0, 4.0, 4.0]                 # strobe skew at the sine's slope, kickback, common mode

WINDOWS_MV = [(FULL_SCALE / 32 * 1e3, FULL_SCALE / 4 * 1e3),
              (FULL_SCALE / 8 * 1e3, FULL_SCALE / 4 * 1e3),
              (FULL_SCALE / 4 * 1e3, FULL_SCALE / 2 * 1e3)]


def edge_needs(index):
    """Budget of the lower and upper edge of a stage's window."""
    common = LADDER_TAP_MV + 4 * COMPARATOR_SIGMA_MV + STROBE_MV[index]
    own = OWN_OFFSET_MV / STAGES[index].high_gain
    previous = PREVIOUS_OFFSET_MV if index else 0.0
    return common + previous, common + own


def tap_mv(units):
    return units * FULL_SCALE * 1e3 / LADDER_UNITS


def nominal_units(index):
    """Even ladder count for each stage's threshold.

    Stage 1 keeps twice its upper need, since a low stage 1 decision is
    recovered by stages 2 and 3. Stages 2 and 3 split their room in proportion
    to the needs of the two edges."""
    lower, upper = WINDOWS_MV[index]
    need_lower, need_upper = edge_needs(index)
    if index == 0:
        target = upper - 2 * need_upper
        units = 2 * math.floor(target / tap_mv(2))
    else:
        target = (lower * need_upper + upper * need_lower) / (need_lower + need_upper)
        units = 2 * round(target / tap_mv(2))
    return units


def window_budget():
    rows = []
    for index in range(3):
        lower, upper = WINDOWS_MV[index]
        need_lower, need_upper = edge_needs(index)
        threshold = tap_mv(nominal_units(index))
        rows.append({"stage": index + 1, "threshold_mv": threshold, "units": nominal_units(index),
                     "lower_room": threshold - lower, "lower_need": need_lower,
                     "upper_room": upper - threshold, "upper_need": need_upper})
    return rows


# -----------------------------------------------------------------------------
# Power at tt, mW, and supply rejection
# -----------------------------------------------------------------------------

POWER_MW = {"ota1": 0.35, "ota2": 0.20, "ota3": 0.30, "clocks and switch drivers": 0.10,
            "ladder": 0.08, "bias": 0.07, "comparators and decisions": 0.05}
POWER_LIMIT_MW = 1.6
RIPPLE_MV = 10.0
RIPPLE_LIMIT_UV = 100.0
RIPPLE_STRETCH_UV = 30.0


def rejection_needed_db(limit_uv):
    return 20 * math.log10(RIPPLE_MV * 1e3 / limit_uv)


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------


def main():
    print("1. Gain error at gain 32, worst-case sum, % (limit 0.8)")
    for name, value in gain_budget().items():
        print(f"   {name:<30s} {value:6.3f}")
    print("\n2. Input-referred noise at gain 32, 85 C, uVrms (limit 180)")
    for stage in STAGES:
        print(f"   {stage.name} kT/C                  {sampling_noise_uv(stage):6.1f}")
    for name, value in noise_budget().items():
        print(f"   {name:<30s} {value:6.1f}")
    print(f"   dynamic range with an 8-bit mantissa   {dynamic_range_db(noise_budget()['total']):5.1f} dB")
    print("\n3. Windows, mV at the stage input")
    print("   stage  threshold  units  lower room/need  upper room/need")
    for row in window_budget():
        print(f"   {row['stage']:>5d}  {row['threshold_mv']:9.3f}  {row['units']:5d}"
              f"  {row['lower_room']:7.1f}/{row['lower_need']:5.1f}  {row['upper_room']:9.1f}/{row['upper_need']:5.1f}")
    print("\n4. Power at tt, mW (limit 1.6)")
    for name, value in POWER_MW.items():
        print(f"   {name:<30s} {value:5.2f}")
    print(f"   {'sum':<30s} {sum(POWER_MW.values()):5.2f}")
    print("\n5. Supply rejection needed at 312.5 kHz")
    print(f"   row     {rejection_needed_db(RIPPLE_LIMIT_UV):5.1f} dB, planned 46")
    print(f"   stretch {rejection_needed_db(RIPPLE_STRETCH_UV):5.1f} dB, planned 51")


if __name__ == "__main__":
    main()
