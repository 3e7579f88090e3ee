# ----------------------------------------------------------------------------
# model_loops.toml  Gm-C loops with known answers for the model tests
# ----------------------------------------------------------------------------
# Units are S, F and V. divider is the share of each input that reaches the
# bulks, so a loop's Gm is bulk_gm x divider.

# Lossless Butterworth loop, w0 = Gm / sqrt(C1 C2), Q = sqrt(C2 / C1)
[butterworth]
gm      = 30e-9
c1      = 20e-12
c2      = 10e-12

# Lossy loop with unequal OTAs, against the roots of its denominator
[lossy]
gm1     = 30e-9
gm1_out = 31e-9
gm2     = 28e-9
gm2_out = 29e-9
c1      = 36e-12
g1      = 5e-9
c2      = 15e-12
g2      = 8e-9

# Each OTA's current bulk_gm vb - go vd + cubic vb^3, at a small tone
[cubic_pair]
bulk_gm   = 60e-9
go        = 1e-9
cubic     = -2e-6
divider   = 0.5
c1        = 20e-12
c2        = 10e-12
amplitude = 0.05
frequency = 60

# Node loss as large as the loop's Gm, with a cubic output term, so that
# the output at the 1% THD point is less than half the input
[heavy_loss]
bulk_gm   = 60e-9
go        = 30e-9
cubic_out = 2e-8
divider   = 0.5
c1        = 20e-12
c2        = 10e-12
frequency = 60
