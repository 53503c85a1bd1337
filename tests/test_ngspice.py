# ngspice log verdicts

from pathlib import Path

import pytest

from ixolap.characterize.ngspice import failure

CASES = Path(__file__).parent / "cases"


def log(name):
    return (CASES / name).read_text()


def test_singular_matrix_recovered_by_gmin_stepping_is_no_failure():
    print("singular matrix, then dynamic gmin stepping completed")
    assert failure(log("ngspice_singular_recovered.txt")) is None


def test_singular_matrix_that_every_stepping_failed_on_fails():
    print("singular matrix, then gmin and source stepping failed")
    found = failure(log("ngspice_singular_failed.txt"))
    assert found and found.group(0).lower() == "singular matrix"


def test_timestep_too_small_still_fails_after_a_recovery():
    print("a recovered operating point, then timestep too small")
    found = failure(log("ngspice_singular_recovered.txt") + log("toggle_timestep.log"))
    assert found and found.group(0).lower() == "timestep too small"


def test_a_second_singular_matrix_that_failed_still_fails():
    print("one recovered operating point and one failed")
    found = failure(log("ngspice_singular_recovered.txt") + "\n" + log("ngspice_singular_failed.txt"))
    assert found and found.group(0).lower() == "singular matrix"


# ngspice tries true gmin stepping after dynamic gmin stepping fails, and source stepping after both
LATER = {
    "true gmin": ["Warning: Dynamic gmin stepping failed", "Note: Starting true gmin stepping", "Note: True gmin stepping completed"],
    "source": ["Warning: Dynamic gmin stepping failed", "Note: Starting true gmin stepping", "Warning: True gmin stepping failed",
               "Note: Starting source stepping", "Note: Source stepping completed"],
}


@pytest.mark.parametrize("method", sorted(LATER))
def test_singular_matrix_recovered_by_a_later_stepping_is_no_failure(method):
    print(f"singular matrix, recovered by {method} stepping")
    text = "\n".join(["Warning: singular matrix:  check node n.xk0.xmn11.nsg13_lv_nmos#NOI", "",
                      "Note: Starting dynamic gmin stepping", *LATER[method],
                      "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000", ""])
    assert failure(text) is None
