import pytest

from dhape import trainplot

LOG = """calibrated zp 71 zn 71
train w0 0 w1 0 w2 0 margin 206
train w0 1 w1 0 w2 0 margin 184
train w0 1 w1 3 w2 0 margin 199
train w0 1 w1 3 w2 2 margin 212
train_done = 1
w0 = 1
"""


def test_read_trials_keeps_order_and_values():
    assert trainplot.read_trials(LOG) == [(0, 0, 0, 206), (1, 0, 0, 184), (1, 3, 0, 199), (1, 3, 2, 212)]


@pytest.mark.parametrize("text", ["w0 = 1\n", "train w0 1 w1 0 w2 0 margin\n", "train w0 1 w1 x w2 0 margin 3\n"])
def test_read_trials_refuses_a_log_without_readable_trials(text):
    with pytest.raises(ValueError):
        trainplot.read_trials(LOG.replace("train w0 1 w1 3 w2 2 margin 212\n", "") + text if "train" in text else text)


def test_plot_writes_a_png(tmp_path):
    trials = [(w0, 0, 0, 180 + w0) for w0 in range(8)] + [(7, w1, 0, 190) for w1 in range(4)]
    trials += [(7, 0, w2, 200 - w2) for w2 in range(4)] + [(w0, 0, 0, 170 + w0) for w0 in range(8)]
    path = tmp_path / "train.png"
    trainplot.plot_trials(trials, (7, 0, 0), str(path), "test")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    with pytest.raises(ValueError):
        trainplot.plot_trials(trials[:-1], (7, 0, 0), str(path), "test")


def test_passes_follow_the_training_order():
    windows = 2
    labels = [trainplot.PASSES[trainplot.bisect.bisect_right(trainplot.STARTS, index // windows) - 1]
              for index in range(trainplot.CODES * windows)]
    assert labels[:16] == ["w0"] * 16 and labels[16:24] == ["w1"] * 8
    assert labels[24:32] == ["w2"] * 8 and labels[32:] == ["w0 again"] * 16
