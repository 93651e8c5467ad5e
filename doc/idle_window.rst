Idle deck window against the long run
=====================================

The transistor idle deck (benches/idle.sp) cannot run the thousands of periods over which the idle
current and the switching share of a sigma-delta loop settle to their means. It runs 60 periods to
start, then four segments of 40, each of the last three opened by a kick of a quarter step into the
first integrator, and benches/idle_post.py averages the four segments, each without its first 10
periods (design review DR14 and DR23). The model bench runs the same window on the model and the
model's own 4,000 periods, and the rows model_idle_window_current and model_idle_window_state hold
their difference to 0.2 mA and 5 points.

At ff_cold the 8 Ω part's window reads 0.29 mA below the model's long run, which signoff/pending
records. tools/idle_windows.py (``make idle-windows``) runs the model's idle deck with longer
settling and longer segments for the block figures of the model bench runs on commit 24d2007, both
parts at the four corners, and gives each window's supply current less the long run's. The table
was made with ``make idle-windows IDLE_LABEL="..." IDLE_RUNS="8ohm_tt=RUN:3.3 ..."``, one
NAME=RUN:VDDH for each of the eight model bench folders:

.. include:: idle_windows_table.rst

Longer settling does not help: the difference reaches 0.41 mA. Segments of 60 periods keep every
corner of both parts within 0.15 mA, and segments of 80 within 0.19 mA. The difference follows the
idle pattern that each start falls into, so these figures show a trend and not a bound. Segments of
60 periods make the transistor idle deck 300 periods long instead of 220, about a third more of its
cost at each corner of both parts. The deck has not been changed: the transistor idle deck with
longer segments has not been run, and the row stays open until it has.
