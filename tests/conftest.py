import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"


def _ngspice(folder, deck, *options):
    done = subprocess.run(["ngspice", "-b", *options, str(CASES / deck)], cwd=folder,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck}: {done.stdout[-400:]}{done.stderr[-400:]}")


@pytest.fixture(scope="session")
def raw_cases(tmp_path_factory):
    """Raw files written by ngspice from the kit-free decks in cases/, and damaged copies of them."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH, so the real raw files cannot be made")
    folder = tmp_path_factory.mktemp("raw_cases")
    _ngspice(folder, "rc_reference.sp")
    _ngspice(folder, "rc_batch.sp", "-r", "ngspice_rc_batch.raw")
    _ngspice(folder, "subckt_names.sp")

    # DAMAGED COPIES
    binary = (folder / "ngspice_rc_binary.raw").read_bytes()
    ascii_ = (folder / "ngspice_rc_ascii.raw").read_bytes()
    (folder / "truncated_binary.raw").write_bytes(binary[:len(binary) // 2])
    (folder / "truncated_ascii.raw").write_bytes(ascii_[:len(ascii_) // 2])
    if b"No. Points: 233" not in binary:
        raise RuntimeError("the reference run no longer has 233 points")
    (folder / "garbled_header.raw").write_bytes(binary.replace(b"No. Points: 233", b"No. Po\x00\x00s: 2\xff3"))
    return folder
