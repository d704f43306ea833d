import numpy as np
import pytest

from astriq import MeasurementError
from astriq.ngspice import run_deck
from astriq.waveform import crossings, read_wrdata

RC_DECK = """rc step
v1 a 0 pulse(0 1 1n 10p 10p 20n 40n)
r1 a b 1k
c1 b 0 1p
.control
set wr_singlescale
set wr_vecnames
tran 10p 10n
wrdata rc.txt v(a) v(b)
meas tran settle when v(b)=0.632 rise=1
echo "settle = $&settle"
.endc
.end
"""


def test_rc_deck(tmp_path):
    log = run_deck(tmp_path, "rc.spice", RC_DECK)
    assert (tmp_path / ".spiceinit").read_text().splitlines()[0] == "set num_threads=1"
    assert (tmp_path / "rc.log").read_text() == log

    # one time constant after the 1 ns edge
    settle = float(log.split("settle = ")[1].split()[0])
    assert settle == pytest.approx(2.005e-9, abs=0.02e-9)
    record = read_wrdata(tmp_path / "rc.txt", names=["v(b)"])
    assert crossings(record["time"], record["v(b)"], 0.632)[0] == pytest.approx(settle, abs=0.02e-9)
    assert np.interp(6e-9, record["time"], record["v(b)"]) == pytest.approx(1 - np.exp(-4.995), abs=2e-3)

    # the deck already in the folder is run as it is
    assert run_deck(tmp_path, "rc.spice") == log


@pytest.mark.parametrize("deck", [
    "unknown model\nv1 a 0 1\nm1 a a 0 0 nokit_nmos w=1u l=1u\n.tran 1n 10n\n.end\n",
    "failed measure\nv1 a 0 1\nr1 a 0 1k\n.tran 1n 10n\n.meas tran never when v(a)=5\n.end\n",
], ids=["no model", "failed meas"])
def test_deck_errors_raise(tmp_path, deck):
    with pytest.raises(MeasurementError):
        run_deck(tmp_path, "bad.spice", deck)
    assert (tmp_path / "bad.log").is_file()


def test_missing_deck(tmp_path):
    with pytest.raises(MeasurementError):
        run_deck(tmp_path, "absent.spice")


# TRANSIENT SOLVER

# stands in for ngspice: prints the varactor overflow unless the deck holds the given option text
FAKE_NGSPICE = """#!/bin/sh
if ! grep -q "{passes}" "$2"; then
    echo "Error: 1421.3 out of range for cosh"
    echo "Note: Dynamic gmin stepping completed"
    exit 0
fi
echo "ran with: $(grep '^.option' "$2")"
"""


def fake_ngspice(tmp_path, text):
    program = tmp_path / "fake_ngspice"
    program.write_text(text)
    program.chmod(0o755)
    return str(program)


def test_transient_runs_with_klu_first(tmp_path):
    from astriq.ngspice import SOLVER_LINE, run_transient
    log = run_transient(tmp_path / "run", "rc.spice", RC_DECK.replace(".control", f"{SOLVER_LINE}\n.control"))
    options = [line for line in (tmp_path / "run" / "rc.spice").read_text().splitlines() if line.startswith(".option")]
    assert options == [".option klu method=gear itl4=200"]
    assert "KLU" in log
    assert float(log.split("settle = ")[1].split()[0]) == pytest.approx(2.005e-9, abs=0.02e-9)


@pytest.mark.parametrize("passes, tries", [
    ("klu method=gear itl4=200 noopiter", 2),
    ("^.option method=gear itl4=200$", 3),
    ("^.option method=gear itl4=200 noopiter", 4),
])
def test_transient_tries_the_next_setting_after_an_overflow(tmp_path, passes, tries):
    from astriq.ngspice import SOLVER_LINE, TRANSIENT_TRIES, run_transient
    program = fake_ngspice(tmp_path, FAKE_NGSPICE.replace("{passes}", passes))
    log = run_transient(tmp_path / "run", "t.spice", f"title\n{SOLVER_LINE}\n.end\n", program)
    assert log.strip() == f"ran with: {TRANSIENT_TRIES[tries - 1]}"
    for number in range(1, tries):
        assert TRANSIENT_TRIES[number - 1] in (tmp_path / "run" / f"t_try{number}.spice").read_text()
        assert "cosh" in (tmp_path / "run" / f"t_try{number}.log").read_text()
    assert not (tmp_path / "run" / f"t_try{tries}.spice").exists()


def test_transient_overflow_on_every_try_fails(tmp_path):
    from astriq.ngspice import SOLVER_LINE, run_transient
    program = fake_ngspice(tmp_path, FAKE_NGSPICE.replace("{passes}", "no deck holds this"))
    with pytest.raises(MeasurementError, match="out of range for cosh"):
        run_transient(tmp_path / "run", "t.spice", f"title\n{SOLVER_LINE}\n.end\n", program)
    assert (tmp_path / "run" / "t_try3.log").is_file()


# stands in for ngspice: stops on the given time step unless the deck holds noopiter
FAKE_STEP = """#!/bin/sh
if ! grep -q "noopiter" "$2"; then
    echo 'doAnalyses: TRAN:  Timestep too small; time = {time}, timestep = 5e-24: trouble with node "xdut.xcore.x212.p2"'
    echo "tran simulation(s) aborted"
    exit 1
fi
echo "ran with: $(grep '^.option' "$2")"
"""


# stands in for ngspice: the varactor's charge overflows in a product late in the run unless the deck holds noopiter
FAKE_PRODUCT = """#!/bin/sh
if ! grep -q "noopiter" "$2"; then
    echo "Error: 3.24089e+307, 8 out of range for *"
    echo "    in line b.xdut.xcore.x77.bcg"
    echo 'doAnalyses: TRAN:  Timestep too small; time = 5.1462e-10, timestep = 5e-24: trouble with node "xdut.xcore.x26.p2"'
    echo "tran simulation(s) aborted"
    exit 1
fi
echo "ran with: $(grep '^.option' "$2")"
"""


@pytest.mark.parametrize("script, marker", [
    (FAKE_STEP.replace("{time}", "2.38419e-21"), "Timestep too small"),
    (FAKE_PRODUCT, "x77.bcg"),
], ids=["first step", "varactor product"])
def test_transient_tries_the_next_setting_after_a_divergence(tmp_path, script, marker):
    from astriq.ngspice import SOLVER_LINE, TRANSIENT_TRIES, run_transient
    program = fake_ngspice(tmp_path, script)
    log = run_transient(tmp_path / "run", "t.spice", f"title\n{SOLVER_LINE}\n.end\n", program)
    assert log.strip() == f"ran with: {TRANSIENT_TRIES[1]}"
    assert marker in (tmp_path / "run" / "t_try1.log").read_text()


def test_transient_first_step_failure_after_many_error_lines(tmp_path):
    from astriq.ngspice import SOLVER_LINE, TRANSIENT_TRIES, run_transient
    errors = "".join(f"    echo 'Error: model warning {number}'\n" for number in range(6))
    program = fake_ngspice(tmp_path, FAKE_STEP.replace("{time}", "2.38419e-21").replace("then\n", "then\n" + errors, 1))
    log = run_transient(tmp_path / "run", "t.spice", f"title\n{SOLVER_LINE}\n.end\n", program)
    assert log.strip() == f"ran with: {TRANSIENT_TRIES[1]}"
    assert "model warning 5" in (tmp_path / "run" / "t_try1.log").read_text()


@pytest.mark.parametrize("script, message", [
    (FAKE_STEP.replace("{time}", "3.12e-08"), "time = 3.12e-08"),
    (FAKE_PRODUCT.replace("x77.bcg", "xlna.bsource"), "out of range"),
], ids=["later step", "other B-source"])
def test_transient_other_divergence_is_raised(tmp_path, script, message):
    from astriq.ngspice import SOLVER_LINE, run_transient
    program = fake_ngspice(tmp_path, script)
    with pytest.raises(MeasurementError, match=message):
        run_transient(tmp_path / "run", "t.spice", f"title\n{SOLVER_LINE}\n.end\n", program)
    assert not (tmp_path / "run" / "t_try1.spice").exists()


def test_transient_other_failure_is_raised(tmp_path):
    from astriq.ngspice import SOLVER_LINE, run_transient
    program = fake_ngspice(tmp_path, "#!/bin/sh\necho 'Error: no such vector'\nexit 1\n")
    with pytest.raises(MeasurementError, match="no such vector"):
        run_transient(tmp_path / "run", "t.spice", f"title\n{SOLVER_LINE}\n.end\n", program)
    assert not (tmp_path / "run" / "t_try1.spice").exists()


def test_transient_needs_the_solver_line(tmp_path):
    from astriq.ngspice import run_transient
    with pytest.raises(MeasurementError, match="exactly once"):
        run_transient(tmp_path, "t.spice", "title\n.end\n")
