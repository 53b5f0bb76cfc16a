# framing: no code qualified when the tank was not injection-locked at mid code

Cause: FRAME runs with the loop off, so the framing sample fs only repeats from period to
period when the tank is injection-locked at the DAC code in use. The framing read its codes at
the band search's DAC mid code only. The band search is made with injection off, and leaves the
band's mid-code frequency up to about 0.74 of a band step from 3.2 GHz; the injection's pull
with injection on comes on top of that. When the sum exceeds the lock range (about 22 MHz at an
injection strength of 0.9) the sample slips, no set of 3 or 4 consecutive codes holds it, and
the framing set frame_fail: FRAME idle with injection off, no tuning, no lock.

Seen: the logic bench's case dac_rail_band_step on tests/cases/model_dac_rail.params (the
typical parameters with a 15 MHz injection pull): band 13 at mid code is 3.2087 GHz, 3.2237 GHz
with the pull, 23.7 MHz fast; frame_fail, FRAME_MAP 0, FRAME idle, never TUNE.

Fix (rtl/framing.sv, rtl/sequencer.sv, rtl/nepilo_ctrl.sv): when the sweep at the DAC code in use
finds no qualifying set, the framing sets the DAC (acc) to 64, 192, 0 and 255 in turn, waits 512
periods at each (the DAC's filter, injection on) and sweeps again; the first code with a set
ends FRAME, and TUNE starts from that code, the tank locked. Only when no code qualifies is
frame_fail set (after 2864 periods from a band search). FRAME[11:9] shows the try. The rail
step (band +-1, acc to mid code) now goes through FRAME too (512 periods for the DAC, then the
check of the code in use), since the band step moves the tank by about a band step and can
change the lock state.

With the change, the same case: the framing finds codes 8..10 at the first retry (DAC code 64,
15.4 MHz fast with the pull: locked), TUNE from code 64 runs the DAC to code 0, the rail step
takes band 14 (one band step, towards the slower band), whose FRAME keeps its code at mid code
(5.64 us); the flag holds from 155.5 us, settled at code 77.9 in band 14. The cold start at tt
(tests/cases/model_tt.params, no pull) is unchanged: 90.2 us, band 13, code 60 (the framing
finds its set at mid code). A 60 MHz pull (no code of band 13 locks): frame_fail after all four
retries (the logic bench's case frame_retry_none). Start mode (the co-simulation's) gave outputs
identical to the logic before over 3 ms in Icarus.
