import pytest

from bench import ser8to2

GOOD = """Note: Compatibility modes selected: ps
Warning: Model issue on line 99 :
Error: measure  edge2  when(WHEN) : out of interval
ck4_ck8_skew_ps = -0.4
ck4_fall_ck8_skew_ps = 0.479
ck8_pair_skew_ps = -1.212
data_delay_min_ps = 37.795
data_delay_max_ps = 39.561
out_delay_min_ps = 17.825
out_delay_max_ps = 21.299
clkbuf_fj_per_bit = 12.4817
ser8to2_fj_per_bit = 1.44062
bufx2_fj_per_bit = 0.290217
bits_checked = 88
bit_errors = 0
window_misses = 0
"""


def test_clean_run_passes_with_its_figures():
    figures, failures = ser8to2.judge(GOOD, 0)
    assert failures == []
    assert figures["ck4_ck8_skew_ps"] == -0.4
    assert figures["ser8to2_fj_per_bit"] == 1.44062
    assert len(figures) == len(ser8to2.FIGURES)


@pytest.mark.parametrize("change, reason", [
    (("bit_errors = 0", "bit_errors = 2\nwrong bit: word 3 bit 5\nwrong bit: word 4 bit 0"), "bit_errors = 2"),
    (("window_misses = 0", "window_misses = 1\nwindow miss: word 7 bit 2"), "window miss: word 7 bit 2"),
    (("window_misses = 0", "window_misses = 1\ninput window miss: word 2 bit 6"), "input window miss"),
    (("bits_checked = 88", "bits_checked = 44"), "44 bits checked"),
    (("bits_checked = 88", "bits_checked = 176"), "176 bits checked"),
])
def test_bit_and_window_check_fails(change, reason):
    _, failures = ser8to2.judge(GOOD.replace(*change), 0)
    assert any(reason in failure for failure in failures)


@pytest.mark.parametrize("change", [
    ("window_misses = 0\n", ""),
    ("bits_checked = 88", "bits_checked = eighty"),
    ("bit_errors = 0", "bit_errors = nan"),
    ("ck4_ck8_skew_ps = -0.4", "ck4_ck8_skew_ps = -4.0e-01ps"),
])
def test_missing_or_garbled_figure_fails(change):
    _, failures = ser8to2.judge(GOOD.replace(*change), 0)
    assert failures


@pytest.mark.parametrize("text, code", [
    (GOOD + "simulation ended early\n", 0),
    ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-09\n" + GOOD, 0),
    (GOOD.replace("edge2", "edge"), 0),
    (GOOD.replace("edge2", "level"), 0),
    (GOOD, 1),
    ("", 0),
])
def test_failed_simulation_fails(text, code):
    _, failures = ser8to2.judge(text, code)
    assert failures
