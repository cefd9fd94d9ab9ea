# DESIGN POINT
vdd = 1.2              # V
vbl = 0.2              # V across the cell during a read
window_ua = 28.0       # LRS less HRS cell current at tt_27 and vbl
# LRS and HRS cell currents (uA at tt_27 and vbl) that the engine may choose for the clamp, tried in this
# order, toward a smaller ratio
pairs_ua = [[40.0, 12.0], [44.0, 16.0], [48.0, 20.0]]

# DESIGN TARGETS
# Margins inside the locked limits, for extraction and for the sampling error of a 40-run Monte Carlo.
[target]
offset_sigma_ua = 0.9    # input-referred, one sigma
offset_mean_ua = 0.5     # systematic, magnitude
energy_pj = 0.24         # per read at ff_m40 on the schematic, worse state
delay_ns = 0.5           # sensing delay at ss_125 with the wiring allowance
clamp_error_mv = 32.0    # bitline error about vbl, both states, every corner
headroom_mv = 50.0       # left over in the cell stack at every corner and the slow and cold crossing
area_um2 = 197.0         # slice, as in specs/readpath.toml
regeneration_ps = 60.0   # latch time constant at ss_125 with the wiring allowance
settle_error_ua = 0.5    # error of the copied cell current left when PRE falls, at ss_125

[open]
energy_pj = 0.45
