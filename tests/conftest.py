import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))


import pytest  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "cases"))


@pytest.fixture(scope="session")
def noise_cases(tmp_path_factory):
    """Folder with the synthetic noise summaries of make_cases.py."""
    import make_cases

    folder = tmp_path_factory.mktemp("noise")
    make_cases.noise_cases(folder)
    return folder


@pytest.fixture(scope="session")
def fit_cases(tmp_path_factory):
    """Folder with the synthetic fit records of make_cases.py, good and damaged."""
    import make_cases

    folder = tmp_path_factory.mktemp("fit")
    make_cases.fit_cases(folder)
    return folder
