import shutil

import numpy as np
import pytest

from conftest import CASES
from measure.sparam import inner_minimum, stability
from measure.wrdata import MeasureError

# Expected figures were worked out by hand from the definitions
# (K, |Delta|, mu, mu') and are typed in, not computed by the module.
STABLE = (0.5j, 2, 0.05, 0.3)
POTENTIAL = (0.8, 4j, 0.1, 0.7)
BIG_DELTA = (2, 1j, 0.1j, 1.5)

SPARAM_CASES = CASES / "sparam"


def test_unconditionally_stable():
    result = stability(*STABLE)
    assert result.k == pytest.approx(3.4625, rel=1e-12)
    assert result.delta == pytest.approx(0.1802775638, rel=1e-9)
    assert result.mu == pytest.approx(2.269367155, rel=1e-9)
    assert result.mu_prime == pytest.approx(1.636726154, rel=1e-9)
    assert result.unconditional
    assert result.label == "unconditionally stable"


def test_potentially_unstable():
    result = stability(*POTENTIAL)
    assert result.k == pytest.approx(0.4295, rel=1e-12)
    assert result.delta == pytest.approx(0.6881860214, rel=1e-9)
    assert result.mu == pytest.approx(0.4459236186, rel=1e-9)
    assert result.mu_prime == pytest.approx(0.5699359797, rel=1e-9)
    assert not result.unconditional
    assert result.label == "potentially unstable"


def test_k_above_one_with_large_delta_is_not_stable():
    result = stability(*BIG_DELTA)
    assert result.k == pytest.approx(21.8, rel=1e-12)
    assert result.delta == pytest.approx(3.1, rel=1e-12)
    assert result.mu == pytest.approx(-0.625, rel=1e-12)
    assert result.mu_prime == pytest.approx(-1.25 / 2.75, rel=1e-12)
    assert not result.unconditional


def test_unilateral_near_unity_output():
    s22 = (1 - 1e-5) * np.exp(0.7j)
    result = stability(0.3 + 0.2j, 3.0, 0.0, s22)
    assert result.k == np.inf
    assert result.mu > 1
    assert result.mu == pytest.approx(1 / (1 - 1e-5), rel=1e-9)
    assert result.unconditional


def test_mu_prime_is_mu_with_ports_swapped():
    for s11, s21, s12, s22 in (STABLE, POTENTIAL):
        forward = stability(s11, s21, s12, s22)
        reverse = stability(s22, s12, s21, s11)
        assert reverse.mu == pytest.approx(forward.mu_prime, rel=1e-12)
        assert reverse.mu_prime == pytest.approx(forward.mu, rel=1e-12)
    # the swapped stable set has a complex S22, so mu' must take its conjugate
    assert stability(0.3, 0.05, 2, 0.5j).mu_prime == pytest.approx(2.269367155, rel=1e-9)


def test_arrays():
    result = stability(*(np.array(pair) for pair in zip(STABLE, POTENTIAL)))
    assert result.mu == pytest.approx([2.269367155, 0.4459236186], rel=1e-9)
    assert list(result.unconditional) == [True, False]


# the worst S11 and S22 sit at the lower band edge in order_a and at the upper one in order_b
@pytest.mark.parametrize("case, mu_ghz", [("order_a", 2.4), ("order_b", 2.4835)])
def test_cli_band_worst_both_orders(run_cli, case, mu_ghz):
    result = run_cli("sparam", "--dir", SPARAM_CASES / case)
    assert result.returncode == 0, result.stderr
    figures = result.figures
    assert list(figures) == ["s21_db", "s11_db", "s22_db", "s12_db", "s12_band_db",
                             "s21_flatness_db", "mu_min", "mu_min_ghz",
                             "mu_prime_min", "mu_prime_min_ghz", "mu_inner_minima",
                             "mu_inner_min", "mu_inner_min_ghz", "mu_prime_inner_minima",
                             "mu_prime_inner_min", "mu_prime_inner_min_ghz"]
    assert figures["s21_db"] == pytest.approx(6.020599913, abs=1e-8)
    assert figures["s11_db"] == pytest.approx(-1.938200260, abs=1e-8)
    assert figures["s22_db"] == pytest.approx(-3.098039200, abs=1e-8)
    assert figures["s12_db"] == pytest.approx(-26.02059991, abs=1e-7)
    # S12 peaks at 0.1 at one edge, S21 runs from 2 at the centre to 4 at the other
    assert figures["s12_band_db"] == pytest.approx(-20.0, abs=1e-7)
    assert figures["s21_flatness_db"] == pytest.approx(6.020599913, abs=1e-8)
    assert figures["mu_min"] == pytest.approx(0.4459236186, rel=1e-9)
    assert figures["mu_min_ghz"] == pytest.approx(mu_ghz, abs=1e-9)
    assert figures["mu_prime_min"] == pytest.approx(0.5699359797, rel=1e-9)
    assert figures["mu_prime_min_ghz"] == pytest.approx(mu_ghz, abs=1e-9)
    # the worst point lies inside the sweep, so it is the inner minimum too
    assert figures["mu_inner_min"] == figures["mu_min"]
    assert figures["mu_inner_min_ghz"] == pytest.approx(mu_ghz, abs=1e-9)


# mu falling towards the lossless ends, with two dips inside
@pytest.mark.parametrize("values, index", [
    ([1.0001, 1.3, 1.09, 1.2, 1.15, 1.4, 1.0005], 2),
    ([1.0001, 1.3, 1.15, 1.2, 1.09, 1.4, 1.0005], 4),
])
def test_inner_minimum_skips_the_ends(values, index):
    assert inner_minimum(values) == index


def test_inner_minimum_of_a_monotonic_sweep_fails():
    with pytest.raises(MeasureError, match="inside"):
        inner_minimum([1.0001, 1.1, 1.2, 1.3])


def test_cli_worst_mu_in_wide_sweep(run_cli):
    # The band file also holds a row at 2.3995 GHz with |S11| = 0.95, which is
    # outside the band and must not set s11_db. The port-swapped POTENTIAL set
    # at 2.4835 GHz gives the lowest mu'.
    result = run_cli("sparam", env_dir=SPARAM_CASES / "wide_worst")
    assert result.returncode == 0, result.stderr
    figures = result.figures
    assert figures["s11_db"] == pytest.approx(-3.098039200, abs=1e-8)
    assert figures["mu_min"] == pytest.approx(0.4459236186, rel=1e-9)
    assert figures["mu_min_ghz"] == pytest.approx(5.0, abs=1e-9)
    assert figures["mu_prime_min"] == pytest.approx(0.4459236186, rel=1e-9)
    assert figures["mu_prime_min_ghz"] == pytest.approx(2.4835, abs=1e-9)


def test_cli_without_inner_minimum(run_cli, tmp_path):
    # nearly matched ports and a reverse gain that grows with frequency, so mu and mu'
    # fall from end to end, with no dip inside
    for name, freqs in (("sparam_wide.txt", [1e9, 2e9, 5e9]),
                        ("sparam_band.txt", [2.4e9, 2.44e9, 2.4835e9])):
        rows = [[f, 0.1, 0, f, 2, 0, f, 0.05 * (f / 1e9) ** 0.1, 0, f, 0.1, 0] for f in freqs]
        (tmp_path / name).write_text("".join(" ".join(f"{v:.15e}" for v in row) + "\n"
                                             for row in rows))
    result = run_cli("sparam", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.figures["mu_inner_minima"] == 0
    assert result.figures["mu_prime_inner_minima"] == 0
    assert "mu_inner_min" not in result.figures
    assert result.figures["mu_min_ghz"] == pytest.approx(5.0)


def test_cli_band_short_of_upper_edge(run_cli):
    run_cli("sparam", "--dir", SPARAM_CASES / "short_band").expect_failure("2.4835 GHz")


def test_cli_garbled_line(run_cli):
    run_cli("sparam", "--dir", SPARAM_CASES / "garbled").expect_failure("line 2")


@pytest.fixture
def good_copy(tmp_path):
    shutil.copytree(SPARAM_CASES / "order_a", tmp_path, dirs_exist_ok=True)
    return tmp_path


@pytest.mark.parametrize("name", ["sparam_wide.txt", "sparam_band.txt"])
def test_cli_missing_file(run_cli, good_copy, name):
    (good_copy / name).unlink()
    run_cli("sparam", "--dir", good_copy).expect_failure(name)


def edit_band_line(folder, line, edit):
    path = folder / "sparam_band.txt"
    lines = path.read_text().splitlines()
    lines[line] = edit(lines[line].split())
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("edit, text", [
    (lambda fields: " ".join(fields[:-1]), "expected 12 columns"),
    (lambda fields: " ".join(fields[:3] + ["2.440001000000000e+09"] + fields[4:]), "differs"),
    (lambda fields: " ".join(fields[:5] + ["nan"] + fields[6:]), "NaN"),
])
def test_cli_bad_row(run_cli, good_copy, edit, text):
    edit_band_line(good_copy, 1, edit)
    run_cli("sparam", "--dir", good_copy).expect_failure(text)


def test_cli_empty_file(run_cli, good_copy):
    (good_copy / "sparam_wide.txt").write_text("")
    run_cli("sparam", "--dir", good_copy).expect_failure("empty")


def test_cli_needs_a_folder(run_cli):
    run_cli("sparam").expect_failure("SIGNOFF_DIR")


def test_cli_s22_outside_the_band_is_left_out(run_cli):
    # |S22| is 0.95 at 2.3995 GHz, outside the band, and 0.8 at 2.4835 GHz
    result = run_cli("sparam", "--dir", SPARAM_CASES / "s22_out_of_band")
    assert result.returncode == 0, result.stderr
    assert result.figures["s22_db"] == pytest.approx(-1.938200260, abs=1e-8)
