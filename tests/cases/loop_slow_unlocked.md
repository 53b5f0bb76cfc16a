# loop_slow_unlocked.json

The loop bench's loop.json at the slow corner from the baseline run of the loop bench on the main
tree at commit 0128997 (started 2026-12-19 11:54; python3 benches/nepilo_bench.py loop with
SIGNOFF_CORNER=slow). That run did not lock (locked = 0: one period held 31 cycles), so it holds
no settling time or shift: the model-against-transistors comparison must fail on it
(tests/test_model_params.py).
