# loop bench: no band brackets 3.2 GHz on the extracted core at tt

Seen: `signoff sim signoff/nepilo.toml loop --corner tt` (2026-12-21, the configuration
simulating osc_core as its merged extraction, build/layout/osc_core_merged.spice, with the
benches of the commit that carries this note): the block decks and the tuning sweep ran (96
runs), then the bench stopped with "nepilo_bench: no band brackets 3.2 GHz": fmin_ghz 2.744,
fmax_ghz 3.148, band_overlap_pct 65.3; every loop row not measured. 7.6 CPU minutes.

Cause: the drawn core's wiring capacitance (the failure note "osc_core: the extracted core misses
core_fmax at every corner"): its bands sit about 10 % lower than the schematic's, and its top
band falls short of 3.2 GHz at tt. Not caused by the bench changes of that commit: the
oscillator deck's new DAC network and injection drive read the schematic's free-running
frequency to 6 digits (3.19448 GHz at band 15, 0.6 V, tt, with both decks).

Fix: not here; the core is being re-centred for its extraction. Until then the loop's figures
of these benches come from hand runs on the schematic (python3 benches/nepilo_bench.py loop).
