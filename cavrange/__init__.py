# =============================================================================
# cavrange/__init__.py
# Measurement, budget and stimulus code of cavrange
# =============================================================================

FULL_SCALE = 0.5          # V, peak differential
PERIOD = 250e-9           # s, 4 MS/s
SAMPLE_EDGE = 122.5e-9    # s into the cycle, phi1 falls (50%)
OUTPUT_EDGE = 247.5e-9    # s into the cycle, phi2 falls (50%)
LATENCY = 1               # whole cycles between sampling and the held output
MAX_EXPONENT = 5
