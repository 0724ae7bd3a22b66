import numpy as np
import pytest

from aresize import fit

VSB = np.linspace(0.0, 1.8, 13)
TRUE = {"vth0": 0.81, "gamma": 0.63, "phi2": 0.66}


def synthetic(**change):
    values = TRUE | change
    return fit.threshold(VSB, values["vth0"], values["gamma"], values["phi2"])


def alternating(amplitude):
    return synthetic() + amplitude * np.where(np.arange(VSB.size) % 2, -1.0, 1.0)


# RECOVERY
def test_fit_recovers_gamma_and_phi2():
    result = fit.fit_body(VSB, synthetic())
    assert result.gamma == pytest.approx(TRUE["gamma"], abs=1e-4)
    assert result.phi2 == pytest.approx(TRUE["phi2"], abs=1e-4)
    assert result.vth0 == pytest.approx(TRUE["vth0"], abs=1e-5)
    assert result.residual < 1e-6
    assert result.eta(0.0) == pytest.approx(TRUE["gamma"] / (2 * np.sqrt(TRUE["phi2"])), rel=1e-4)


# RESIDUAL LIMIT
def test_residual_just_past_the_limit_fails():
    # The fit absorbs part of an alternating error, so scale it to land 1% either side of the limit
    scale = fit.fit_body(VSB, alternating(1e-3)).residual / 1e-3
    below = fit.fit_body(VSB, alternating(0.99 * fit.RESIDUAL_LIMIT / scale))
    assert below.residual < fit.RESIDUAL_LIMIT
    with pytest.raises(fit.FitError, match="worst residual 2.02 mV exceeds 2 mV"):
        fit.fit_body(VSB, alternating(1.01 * fit.RESIDUAL_LIMIT / scale), where="nfet tt L = 4 um")


def test_residual_failure_names_the_place():
    with pytest.raises(fit.FitError, match="^nfet ss_cold L = 1 um: worst residual"):
        fit.fit_body(VSB, alternating(5e-3), where="nfet ss_cold L = 1 um")


# 2PHIF RANGE
@pytest.mark.parametrize("phi2", [0.39, 1.21])
def test_phi2_just_outside_the_range_fails(phi2):
    with pytest.raises(fit.FitError, match=f"2phiF {phi2:.3f} V lies outside 0.4 to 1.2 V"):
        fit.fit_body(VSB, synthetic(phi2=phi2))


@pytest.mark.parametrize("phi2", [0.41, 1.19])
def test_phi2_just_inside_the_range_passes(phi2):
    assert fit.fit_body(VSB, synthetic(phi2=phi2)).phi2 == pytest.approx(phi2, abs=1e-4)


# WORST RESIDUAL
@pytest.mark.parametrize("residuals", [[0.001, -0.003, 0.002], [0.002, -0.003, 0.001], [-0.003, 0.001, 0.002]])
def test_worst_is_the_greatest_magnitude_in_any_order(residuals):
    assert fit.worst(residuals) == pytest.approx(0.003)


def test_worst_refuses_empty_or_nan():
    with pytest.raises(fit.FitError):
        fit.worst([])
    with pytest.raises(fit.FitError):
        fit.worst([0.001, float("nan")])


# BAD INPUT
def test_too_few_points_fail():
    with pytest.raises(fit.FitError, match="at least 4"):
        fit.fit_body(VSB[:3], synthetic()[:3])


def test_mismatched_or_nan_data_fail():
    with pytest.raises(fit.FitError, match="at least 4 matching"):
        fit.fit_body(VSB, synthetic()[:-1])
    garbled = synthetic()
    garbled[4] = np.nan
    with pytest.raises(fit.FitError, match="not finite"):
        fit.fit_body(VSB, garbled)
