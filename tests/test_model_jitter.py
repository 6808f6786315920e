# ==============================================================================
# test_model_jitter.py   noise integration and period jitter estimate
# ==============================================================================

import math

import pytest

from model import ModelError, jitter

LOG = """
onoise_total = 7.9018459214e-03
onoise_total_n.xstage.xmps.nsg13_lv_pmos = 7.5074008651e-03
onoise_total_n.xstage.xmps.nsg13_lv_pmos_idid = 3.1721674034e-04
onoise_total_n.xstage.xmpi.nsg13_lv_pmos_idid = 2.1868657617e-05
onoise_total_n.xstage.xmni.nsg13_lv_nmos_idid = 1.2e-05
onoise_total_n.xstage.xmns.nsg13_lv_nmos_idid = 2.5e-04
onoise_total_n.xnext.xmns.nsg13_lv_nmos_idid = 0.0
onoise_total_r.xstage.xc1.r1 = 9.2217276690e-07
"""


# ---------------------------------------------------------------- integration
def test_white_noise_integrates_to_known_rms():
    frequency = [1e3 * index for index in range(1, 1002)]
    density = [20e-9] * len(frequency)
    assert jitter.integrated_rms(frequency, density) == pytest.approx(20e-9 * math.sqrt(1e6))


def test_integration_is_in_power_not_amplitude():
    frequency = [0.0, 1.0, 2.0]
    assert jitter.integrated_rms(frequency, [2.0, 2.0, 2.0]) == pytest.approx(2.0 * math.sqrt(2))


@pytest.mark.parametrize("frequency, density", [([1e3], [1e-9]), ([1e3, 1e3], [1e-9, 1e-9]),
                                                ([1e3, 2e3], [1e-9, float("nan")]), ([1e3, 2e3], [1e-9])])
def test_garbled_spectrum_fails(frequency, density):
    with pytest.raises(ModelError):
        jitter.integrated_rms(frequency, density)


# ---------------------------------------------------------------- device check
STACKED = "".join(f"onoise_total_n.xstage.xmns{finger}.nsg13_lv_nmos_idid = 4e-05\n" for finger in range(1, 7))


def test_stacked_starving_device_counts_every_finger():
    log = LOG.replace("onoise_total_n.xstage.xmns.nsg13_lv_nmos_idid = 2.5e-04\n", STACKED)
    jitter.check_stage_noise(jitter.device_totals(log))
    with pytest.raises(ModelError):
        jitter.check_stage_noise(jitter.device_totals(log.replace("xmns4.nsg13_lv_nmos_idid = 4e-05",
                                                                   "xmns4.nsg13_lv_nmos_idid = 0.0")))


def test_stage_devices_read_from_log():
    totals = jitter.device_totals(LOG)
    assert set(totals) == {"xmps", "xmpi", "xmni", "xmns"}
    assert totals["xmps"] == pytest.approx(3.1721674034e-04)
    jitter.check_stage_noise(totals)


def test_silent_device_fails():
    totals = jitter.device_totals(LOG.replace("xmni.nsg13_lv_nmos_idid = 1.2e-05", "xmni.nsg13_lv_nmos_idid = 0.0"))
    with pytest.raises(ModelError):
        jitter.check_stage_noise(totals)


def test_missing_or_garbled_device_fails():
    with pytest.raises(ModelError):
        jitter.check_stage_noise(jitter.device_totals(LOG.replace("xmpi", "xmpx")))
    with pytest.raises(ModelError):
        jitter.device_totals(LOG.replace("1.2e-05", "1.2e-0x5"))
    with pytest.raises(ModelError):
        jitter.check_stage_noise(jitter.device_totals(LOG.replace("1.2e-05", "nan")))


# ---------------------------------------------------------------- conversion
def test_equal_slews_give_sqrt_six():
    slew = 0.4e6
    assert jitter.period_jitter(2e-3, [slew] * 6) == pytest.approx(2e-3 / slew * math.sqrt(6))


def test_slow_transition_dominates():
    fast = jitter.period_jitter(1e-3, [1e6] * 6)
    assert jitter.period_jitter(1e-3, [1e6] * 5 + [0.5e6]) == pytest.approx(fast * math.sqrt(9 / 6))


@pytest.mark.parametrize("noise, slews", [(0.0, [1e6] * 6), (1e-3, [1e6] * 5), (1e-3, [1e6] * 5 + [0.0]),
                                          (float("nan"), [1e6] * 6)])
def test_bad_jitter_input_fails(noise, slews):
    with pytest.raises(ModelError):
        jitter.period_jitter(noise, slews)
