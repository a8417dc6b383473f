"""Boost and h1 loops where one boost code moves h1 past the step-up margin"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import model_run  # noqa: E402
import params_standin  # noqa: E402

# At this crossing a boost step from 2 to 3 moves the best h1 by about seven codes, one more
# than the margin, and the loops cycled until adaptation timed out
CASE = ROOT / "tests" / "cases" / "params_ff_cold_slow_passives.txt"
PHASE_PS = 44.88


def test_training_settles_after_a_step_up_that_ends_in_a_back_off(tmp_path):
    print("training on the ff_m40c crossing with slow passives, where boost once steps up and backs off")
    # The ones sit beyond the 330 mV stand-in level at this corner, so the level keeps the single
    # DAC's reach
    params = params_standin.write(CASE, tmp_path / "params.txt", reach=None)
    figures = model_run.train(model_run.build(), params, PHASE_PS, tmp_path)
    print(f"trained {figures['trained']}, fail_state {figures['fail_state']}, boost {figures['boost']}, "
          f"h1 {figures['h1']}, {figures['train_word_clocks']} word clocks")
    assert figures["trained"] == 1 and figures["fail_state"] == 0
    boost = figures["trace"]["boost"]
    rises = np.flatnonzero(np.diff(boost) > 0)
    assert rises.size >= 1, "the case no longer steps boost up, so it does not test the guard"
    assert np.any(np.diff(boost)[rises[0]:] < 0), "no back-off after the step up"
