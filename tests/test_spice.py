import pytest

from elvane.spice import figures, run_ngspice

DIVIDER = """divider check
v1 top 0 1.8
r1 top mid 1k
r2 mid 0 1k
.control
op
let half = v(mid)
echo "half_v = $&half"
{extra}
.endc
.end
"""


def test_run_ngspice_prints_figures(tmp_path):
    log = run_ngspice(DIVIDER.format(extra=""), tmp_path, "divider")
    assert figures(log) == {"half_v": pytest.approx(0.9)}
    assert "set num_threads=1" in (tmp_path / "divider.sp").read_text()
    assert (tmp_path / "divider.log").exists()


@pytest.mark.parametrize(
    "extra",
    [
        "tran 1n 10n\nmeas tran never when v(mid)=5 rise=1",
        "let broken = nosuch + 1",
        "print v(absent)",
    ],
)
def test_run_ngspice_raises_on_failures(tmp_path, extra):
    with pytest.raises(RuntimeError):
        run_ngspice(DIVIDER.format(extra=extra), tmp_path, "divider")


def test_run_ngspice_raises_on_bad_deck(tmp_path):
    with pytest.raises(RuntimeError):
        run_ngspice("missing models\n.include /nonexistent/models.spice\nr1 a 0 1k\n.op\n.end\n", tmp_path, "missing")
    assert (tmp_path / ".spiceinit").read_text() == "set num_threads=1\n"


def test_figures_parse_only_name_number_lines():
    log = "Circuit: x\nsettle_ns = 1.25\nStack = 0 bytes.\nTotal elapsed time (seconds) = 0.035\nfs.gain = -3e-1\n"
    assert figures(log) == {"settle_ns": 1.25, "fs.gain": -0.3}


def test_figures_reject_nan_and_conflicts():
    with pytest.raises(ValueError):
        figures("inl_pct = nan\n")
    with pytest.raises(ValueError):
        figures("inl_pct = 0.1\ninl_pct = 0.2\n")
