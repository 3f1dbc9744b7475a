from doc import plots

PENDING = """crossings:spec:ambient_corner  missed at one crossing
mahlok:spec:ambient_acquire  missed: milliseconds
mahlok:spec:ambient_wakeup  missed: not settled
"""


def test_pending_rows_of_one_configuration():
    assert plots.pending_rows(PENDING, "mahlok") == {"ambient_acquire", "ambient_wakeup"}
    assert plots.pending_rows(PENDING, "core") == set()


def test_a_pending_row_that_misses_does_not_stop_a_plot():
    log = "row ambient_acquire, missed: 5087300 ns (at most 1000) at tt\nrow transimpedance, met: 9.9 kOhm\n"
    assert plots.only_pending_missed(log, plots.pending_rows(PENDING, "mahlok"))


def test_a_row_that_is_not_pending_stops_a_plot():
    log = "row ambient_acquire, missed: 5087300 ns (at most 1000) at tt\nrow transimpedance, missed: 6.1 kOhm\n"
    assert not plots.only_pending_missed(log, plots.pending_rows(PENDING, "mahlok"))


def test_a_pending_row_that_was_not_measured_stops_a_plot():
    log = "row ambient_acquire, not measured: 1 of 1 runs gave no value\n"
    assert not plots.only_pending_missed(log, plots.pending_rows(PENDING, "mahlok"))


def test_a_failure_without_row_lines_stops_a_plot():
    assert not plots.only_pending_missed("acquire tt: ngspice: Error\n", plots.pending_rows(PENDING, "mahlok"))


def test_stretch_rows_of_the_front_end_include_the_locked_ones():
    rows = plots.stretch_rows(plots.ROOT / plots.CONFIG)
    assert "wakeup_150" in rows
    assert "transimpedance" not in rows
