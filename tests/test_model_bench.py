import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from txmodel import channel, model

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "model_bench.py"
EXAMPLE = ROOT / "tests" / "cases" / "driver_example.json"
NAMES = ("pre_code", "post_code", "eye_height_mv", "eye_width_ui", "best_pre_code", "best_post_code",
         "best_eye_height_mv", "best_eye_width_ui", "eye_height_ffe_off_mv", "eye_width_ffe_off_ui",
         "skew_eye_loss_mv", "eye_width_1e12_ui", "lms_phase_ps", "cursor_delay_pre_ps",
         "cursor_delay_post_ps", "bits_simulated", "cpu_s")


def run_bench(*arguments):
    return subprocess.run([sys.executable, str(BENCH), *arguments], capture_output=True, text=True, cwd=ROOT)


def parse(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


@pytest.fixture(scope="module")
def example(tmp_path_factory):
    plot = tmp_path_factory.mktemp("plot") / "training.png"
    result = run_bench("--driver", str(EXAMPLE), "--plot", str(plot))
    assert result.returncode == 0, result.stderr
    driver = json.loads(EXAMPLE.read_text())
    _, pulse = model.pulse_response(driver, channel.diff_abcd)
    return parse(result.stdout), driver, pulse, plot


def test_bench_prints_every_figure_once(example):
    figures, _, _, _ = example
    assert list(figures) == list(NAMES)
    assert all(math.isfinite(value) for value in figures.values())


def test_bench_prints_its_own_cpu_time(example):
    figures, _, _, _ = example
    # No ngspice run with a driver file, so only the model's own seconds count
    assert 0 < figures["cpu_s"] < 120


def test_bench_figures_match_the_model(example):
    figures, driver, pulse, _ = example
    delays = model.cursor_delays(driver)
    assert (figures["cursor_delay_pre_ps"], figures["cursor_delay_post_ps"]) == (4.0, 7.0)

    chosen = model.lms_codes(pulse, driver)
    assert (figures["pre_code"], figures["post_code"]) == (chosen["pre"], chosen["post"])
    trained = model.model_eye(pulse, chosen["taps"], delays=delays)
    assert figures["eye_height_mv"] == pytest.approx(trained["eye_height"] * 1e3, abs=0.006)
    assert figures["eye_width_ui"] == pytest.approx(trained["eye_width"], abs=6e-4)
    assert figures["lms_phase_ps"] == pytest.approx(chosen["phase"] * 1e12, abs=0.006)

    loss = model.skew_eye_loss(pulse, chosen["taps"], delays=delays)
    assert figures["skew_eye_loss_mv"] == pytest.approx(loss * 1e3, abs=0.006)
    width = model.bathtub_width(pulse, chosen["taps"], 1e-12, 1e-3, 0.3e-12, delays=delays)
    assert figures["eye_width_1e12_ui"] == pytest.approx(width, abs=6e-4)
    off = model.model_eye(pulse, (0.0, 1.0, 0.0), delays=delays)
    assert figures["eye_height_ffe_off_mv"] == pytest.approx(off["eye_height"] * 1e3, abs=0.006)
    assert figures["bits_simulated"] == 4 * 127


def test_bench_best_eye_is_the_highest(example):
    figures, driver, pulse, _ = example
    delays = model.cursor_delays(driver)
    best = (int(figures["best_pre_code"]), int(figures["best_post_code"]))
    height = model.model_eye(pulse, model.tap_weights(*best, driver), delays=delays)["eye_height"] * 1e3
    assert figures["best_eye_height_mv"] == pytest.approx(height, abs=0.006)
    assert figures["best_eye_height_mv"] >= figures["eye_height_mv"]
    for pre, post in ((0, 0), (best[0], best[1] + 2), (6, 47)):
        other = model.model_eye(pulse, model.tap_weights(pre, post, driver), delays=delays)["eye_height"] * 1e3
        assert other <= figures["best_eye_height_mv"]


def test_bench_writes_the_training_plot(example):
    _, _, _, plot = example
    assert plot.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("garble", [
    lambda driver: driver.pop("cursor_delay_ps"),
    lambda driver: driver["cursor_delay_ps"].pop("post"),
    lambda driver: driver.update(z_high=float("nan")),
    lambda driver: driver.update(g_pre=[1e-4, 2e-4]),
    lambda driver: driver.update(rise_ps="fast"),
])
def test_bench_fails_on_a_garbled_driver(tmp_path, garble, run_script):
    driver = json.loads(EXAMPLE.read_text())
    garble(driver)
    path = tmp_path / "driver.json"
    path.write_text(json.dumps(driver))
    status, out, err = run_script(BENCH, "--driver", path)
    assert status == 1
    assert "model bench failed" in err
    assert " = " not in out


def test_bench_fails_on_a_missing_or_broken_file(tmp_path, run_script):
    assert run_script(BENCH, "--driver", tmp_path / "absent.json")[0] == 1
    broken = tmp_path / "broken.json"
    broken.write_text('{"z_high": 50.0,')
    assert run_script(BENCH, "--driver", broken)[0] == 1


def test_bench_without_signoff_or_driver_fails(tmp_path):
    result = subprocess.run([sys.executable, str(BENCH)], capture_output=True, text=True, cwd=tmp_path,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 1
    assert "SIGNOFF_" in result.stderr
