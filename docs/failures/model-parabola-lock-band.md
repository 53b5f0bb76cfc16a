# Model: the three-point parabola off by 5 MHz at the loop's code on the drawn core (tt)

Symptom: in the clean-clone CI run at commit 3807c82 (2026-12-21, osc_core extracted, the
other blocks schematic) the transistor loop at tt held 32 cycles every period but moved
10.76 ps peak to peak at the reference edges over the last 20 periods (the lock criterion
allows 6.25 ps): locked = 0, so no jitter, spur, power, device-voltage or model figure at tt.
Its own detector read P - F = -8.94 ps at the model's code 142.2; the detector's zero lay at
code 150.4, 8.2 codes above the preset. slow and fast locked.

Cause: the model's frequency in a band is the parabola through the tuning sweep's three points
(the DAC's bottom, middle and top code, corrected to 3 ps). On the re-centred drawing the
varactors are a larger share of the tank, and their curve is flat near the DAC's bottom and
steep near its top: band 13 at tt reads 3.1855, 3.1929 and 3.2164 GHz at 0, 0.598 and
1.195 V, and the parabola through them gives 3.1966 GHz at 0.727 V, where the sweep's own deck
runs at 3.2002 GHz and the 3 ps run at 3.2020. The operating point taken from the parabola (code
176, where the deck ran 9.4 MHz fast: param_op_model_ferr_mhz -9.47) put both pull runs 20
codes from the lock, the pull's line through them (+7.7 MHz, slope 0.49) meant nothing near the
lock, and the model settled 8 codes from the transistors' zero.

Fix: the tuning band's middle point is moved so that the model's parabola passes through the
3 ps run at the preset point, where the sweep's deck runs at 3.2 GHz (model_params.through_point,
printed as param_fit_mid_shift_mhz; the ends stay), so that the model holds the frequency at the
loop's code and the pull runs sit near it.
