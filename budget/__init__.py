"""Nepilo's noise budget: random jitter from 10 kHz to 50 MHz, an estimate from simulated
sensitivities and device noise (on the run's netlist: under signoff the extracted osc_core, the other blocks' schematics).

budget/model.py   the equations, one function a part (plain arrays in, BudgetError out)
budget/sims.py    the simulations behind them (ngspice through benches/ngrun.py)
budget/run.py     the budget of one bench run, as the blocks bench prints it at tt
budget/plot.py    generator of docs/phase_noise_tt.png from a run's budget.json
"""
