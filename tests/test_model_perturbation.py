# ----------------------------------------------------------------------------
# test_model_perturbation.py    Transfer figures against last-digit changes
# ----------------------------------------------------------------------------
import importlib.util
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import logic

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

FIT = ROOT / "tests" / "cases" / "model_fit_extracted_typical.toml"
PRESETS = {"coarse": 49, "icp": 7, "ki": 35}
BANDWIDTH_MOVE = 0.1e6
PEAKING_MOVE = 0.1


def seeded(folder, fit, lead, amplitude):
    folder.mkdir()
    # as the benches' own folders, so that ngspice runs single-threaded
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    presets = PRESETS | {"accumulator": bench.lock_accumulator(fit, PRESETS["coarse"],
                                                               fit["fit_temp_c"])}
    return bench.seeded_transfer(folder, fit, presets, fit["fit_vdd_v"], amplitude,
                                 f"{amplitude * 1e12:.0f}ps", lead=lead)


@pytest.mark.model_run
def test_transfer_holds_when_kv_or_the_tones_start_move(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    fit = logic.load_fit(FIT)
    moved = fit | {"fit_kv_ghz_per_v": fit["fit_kv_ghz_per_v"] * (1 + 1e-6)}
    cases = {"base": (fit, bench.TONE_LEAD), "kv_ppm": (moved, bench.TONE_LEAD),
             "later_start": (fit, bench.TONE_LEAD + bench.REF_PERIOD)}
    runs = [(name, amplitude) for amplitude in bench.AMPLITUDES for name in cases]
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {(name, amplitude): pool.submit(seeded, tmp_path / f"{name}_{amplitude * 1e12:.0f}ps",
                                               *cases[name], amplitude)
                for name, amplitude in runs}
        found = {key: job.result() for key, job in jobs.items()}
    for (name, amplitude), figures in found.items():
        print(f"{name} at {amplitude * 1e12:.0f} ps: bandwidth {figures['bandwidth'] / 1e6:.3f} MHz "
              f"(spread {figures['bandwidth_spread'] / 1e6:.3f}), peaking {figures['peaking']:.3f} dB "
              f"(spread {figures['peaking_spread']:.3f})")

    failed = []
    for amplitude in bench.AMPLITUDES:
        base = found[("base", amplitude)]
        for name in ("kv_ppm", "later_start"):
            figures = found[(name, amplitude)]
            bandwidth_move = abs(figures["bandwidth"] - base["bandwidth"])
            peaking_move = abs(figures["peaking"] - base["peaking"])
            print(f"{name} at {amplitude * 1e12:.0f} ps moved bandwidth {bandwidth_move / 1e6:.3f} MHz, "
                  f"peaking {peaking_move:.3f} dB")
            if not (bandwidth_move <= BANDWIDTH_MOVE and peaking_move <= PEAKING_MOVE):
                failed.append(f"{name} at {amplitude * 1e12:.0f} ps")
    assert not failed, ", ".join(failed)
