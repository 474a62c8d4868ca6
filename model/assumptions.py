# ERROR RATE
TARGET_BER = 1e-12

# RANDOM NOISE
# Far-end differential noise of the output path at tt on schematic, 1 MHz to 30 GHz, from the one
# .noise run of benches/model_plots.py (predrivers, output stage, tail and bias DACs, pads, channel
# and dummy load). ngspice's devices are silent in transient, so the model adds it as Gaussian noise.
NOISE_RMS_V = 0.46e-3

# RANDOM JITTER
# Assumed for the host's 2.125 GHz quadrature clock source, which lies outside the slice and is not
# simulated. The slice's own device noise is already in NOISE_RMS_V and is not counted again here.
JITTER_RMS_S = 1.0e-12
