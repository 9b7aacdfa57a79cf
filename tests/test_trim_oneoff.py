import pathlib
import subprocess

import pytest

from piert.bench import BenchError
from trim import oneoff, production

ROOT = pathlib.Path(__file__).parent.parent
CORNERS = {"tt": "tt_27C_1v80", "ss": "ss_n40C_1v62", "ff": "ff_85C_1v98"}


def test_sign_off_corner_of_each_process():
    assert oneoff.signoff_corners() == CORNERS


@pytest.mark.parametrize("process, temp, expected", [
    ("ss", "-40", ("ss_n40C_1v62", -40.0)),
    ("tt", "27", ("tt_27C_1v80", 27.0)),
    ("ff", "85", ("ff_85C_1v98", 85.0)),
    ("ff", "12.5", ("ff_85C_1v98", 12.5)),
])
def test_arguments_taken(process, temp, expected):
    assert oneoff.checked(process, temp, CORNERS) == expected


@pytest.mark.parametrize("process, temp", [("nokit", "27"), ("SS", "27"), ("ss", "-40.5"), ("ss", "86"),
                                           ("ss", "cold"), ("ss", ""), ("ss", "nan"), ("ss", "inf")])
def test_arguments_refused(process, temp):
    with pytest.raises(oneoff.OneOffError):
        oneoff.checked(process, temp, CORNERS)


@pytest.mark.parametrize("arguments", [["CORNER=nokit"], ["CORNER=ss", "TEMP=-41"], ["TEMP=warm"], ["TEMP=100"]])
def test_make_trim_refuses_before_any_simulation(arguments, tmp_path):
    done = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "trim", f"BUILD={tmp_path}/build",
                           *arguments], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "make trim: " in done.stderr
    assert not (tmp_path / "build").exists()


def test_folder_names():
    assert oneoff.folder_name("ss", -40.0) == "ss_m40c"
    assert oneoff.folder_name("ff", 12.5) == "ff_12p5c"


def test_one_off_temperature_read_from_the_environment():
    assert production.one_off_temperature({}) is None
    assert production.one_off_temperature({oneoff.VARIABLE: " "}) is None
    assert production.one_off_temperature({oneoff.VARIABLE: "-40"}) == -40.0
    for text in ("cold", "-41", "85.5"):
        with pytest.raises(BenchError):
            production.one_off_temperature({oneoff.VARIABLE: text})
