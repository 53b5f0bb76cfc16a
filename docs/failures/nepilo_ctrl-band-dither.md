# nepilo_ctrl: DAC code dithered during the band search

Symptom: the unit bench (tb/tb_ctrl.sv) found dac away from 128 in about 4570 of the 5760
periods of each band search that followed a tuning run, with acc held at 128 << 12 as designed.

Cause: the sigma-delta keeps the residues of its two stages from the run before. With a zero
fraction its first stage's residue stays where it was and the second stage keeps adding it, so
the output goes on toggling between -1, 0 and +1 with a zero mean: the DAC moved by one code
every few periods while the band search counted.

Fix: in BAND the DAC code is acc[19:12] itself (the modulator's output is not added), so it is
exactly 128 over every count; the bench's check (dac = 128 from the 10th period of BAND on) passes
for all ten band-search cases.
