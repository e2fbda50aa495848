# ============================================================================
# test_vce.py - npn13G2 V_CE extractor known answers
# ============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from easylight.vce import read_listing, read_raw

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# Ideal sources fix every terminal, so V_CE is known exactly. Each deck
# also holds an npn13G2v and an nmos with a larger V_CE, which must not count.
DECK = """\
* vce extractor check
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt

.subckt pair ca cb ea b
XQA ca b ea 0 npn13G2 Nx=1
XQB cb b 0 0 npn13G2 Nx=1
.ends

vca  c1  0  {ca}
vea  e1  0  {ea}
vcb  c2  0  {cb}
vb   b   0  0.5
vcc  c3  0  pwl(0 0.5 1n 0.5 1.05n {peak} 1.1n 0.5 2n 0.5)
vhv  hv  0  2.5
x1   c1 c2 e1 b pair
XQC  c3 b 0 0 npn13G2 Nx=2
XQV  hv b 0 0 npn13G2v Nx=1
XM1  hv b 0 0 sg13_hv_nmos w=1u l=0.45u

.control
set num_threads=1
listing expand > listing.txt
op
write op.raw
set filetype=ascii
write op_ascii.raw
tran 20p 2n
write tran_ascii.raw
set filetype=binary
write tran.raw
.endc
.end
"""

# one file with two plots, as ngspice -r writes it
BATCH = """\
* vce extractor check, batch raw file
.lib cornerHBT.lib hbt_typ
.options filetype={filetype}
vcc  c3  0  pwl(0 0.5 1n 0.5 1.05n 2.2 1.1n 0.5 2n 0.5)
vb   b   0  0.5
XQC  c3 b 0 0 npn13G2 Nx=2
.op
.tran 20p 2n
.end
"""


# ---------------------------------------------------------------- helpers

def ngspice(folder, deck, *options):
    assert shutil.which("ngspice"), "ngspice is not installed"
    pdk_root = os.environ.get("PDK_ROOT", "")
    init = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    assert init.is_file(), f"PDK_ROOT holds no ihp-sg13g2 ({pdk_root!r})"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(init, folder / ".spiceinit")
    (folder / "deck.cir").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", *options, "deck.cir"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return folder


def run_vce(*args):
    return subprocess.run([sys.executable, "-m", "easylight.vce", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def printed(result, name="vce_max_v"):
    """Printed value and the device named on the comment line."""
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 2 and lines[0].startswith(f"{name} = ")
    assert lines[1].startswith(f"# {name}: ")
    return float(lines[0].split("=")[1]), lines[1].split()[2]


def assert_fails(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


# ---------------------------------------------------------------- simulated runs

# (ca, ea, cb): QA holds the maximum in one order, QB in the other
ORDERS = {
    "qb_worst": dict(ca=1.2, ea=0.3, cb=2.0, peak=1.5),
    "qa_worst": dict(ca=2.0, ea=0.3, cb=1.4, peak=1.5),
}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("vce")
    folders = {name: ngspice(base / name, DECK.format(**values)) for name, values in ORDERS.items()}
    folders["pulse"] = ngspice(base / "pulse", DECK.format(ca=1.2, ea=0.3, cb=2.0, peak=2.2))
    return folders


@pytest.mark.parametrize("raw", ["op.raw", "op_ascii.raw"])
@pytest.mark.parametrize("order, value, device", [
    ("qb_worst", 2.0, "q.x1.xqb.qnpn13g2"),
    ("qa_worst", 1.7, "q.x1.xqa.qnpn13g2"),
])
def test_operating_point(runs, order, value, device, raw):
    folder = runs[order]
    result = run_vce(folder / "listing.txt", folder / raw)
    assert printed(result) == (pytest.approx(value, abs=1e-4), device)


@pytest.mark.parametrize("raw", ["tran.raw", "tran_ascii.raw"])
def test_peak_at_one_time_point(runs, raw):
    folder = runs["pulse"]
    collector = read_raw(folder / raw)["v(c3)"]
    assert collector.size > 50 and (collector > 2.19).sum() == 1

    result = run_vce(folder / "listing.txt", folder / raw)
    assert printed(result) == (pytest.approx(2.2, abs=1e-4), "q.xqc.qnpn13g2")


def test_largest_over_all_files(runs):
    folder = runs["pulse"]
    result = run_vce(folder / "listing.txt", folder / "op.raw", folder / "tran.raw")
    assert printed(result) == (pytest.approx(2.2, abs=1e-4), "q.xqc.qnpn13g2")
    assert result.stdout.rstrip().endswith("tran.raw, 3 devices")

    result = run_vce(folder / "listing.txt", folder / "op.raw", folder / "op_ascii.raw")
    assert printed(result) == (pytest.approx(2.0, abs=1e-4), "q.x1.xqb.qnpn13g2")


def test_figure_name(runs):
    folder = runs["qb_worst"]
    result = run_vce("--name", "vce_noiref_v", folder / "listing.txt", folder / "op.raw")
    assert printed(result, "vce_noiref_v")[0] == pytest.approx(2.0, abs=1e-4)


@pytest.mark.parametrize("filetype", ["binary", "ascii"])
def test_every_plot_of_a_batch_file(tmp_path, filetype):
    ngspice(tmp_path, BATCH.format(filetype=filetype), "-r", "batch.raw")
    listing = tmp_path / "listing.txt"
    listing.write_text("   116 : q.xqc.qnpn13g2 c3 b 0 xqc.s1 xqc.t xqc:npn13g2_nx_vbic "
                       "dtemp=    0.000000000000000e+00     m=1\n")
    assert printed(run_vce(listing, tmp_path / "batch.raw"))[0] == pytest.approx(2.2, abs=1e-4)


# ---------------------------------------------------------------- listing

def test_only_npn13g2_counts(runs):
    devices = read_listing(runs["qb_worst"] / "listing.txt")
    assert devices == [
        ("q.x1.xqa.qnpn13g2", "c1", "e1"),
        ("q.x1.xqb.qnpn13g2", "c2", "0"),
        ("q.xqc.qnpn13g2", "c3", "0"),
    ]


def test_within_an_instance(runs):
    # QB holds the largest V_CE of the deck, QA the largest inside x1.xqa
    folder = runs["qb_worst"]
    result = run_vce("--within", "x1.xqa", folder / "listing.txt", folder / "op.raw")
    assert printed(result) == (pytest.approx(0.9, abs=1e-4), "q.x1.xqa.qnpn13g2")
    result = run_vce("--within", "x1", folder / "listing.txt", folder / "op.raw")
    assert printed(result) == (pytest.approx(2.0, abs=1e-4), "q.x1.xqb.qnpn13g2")


def test_within_no_device_fails(runs):
    folder = runs["qb_worst"]
    assert_fails(run_vce("--within", "x2", folder / "listing.txt", folder / "op.raw"), "no npn13G2 under x2")


def test_no_npn13g2_fails():
    assert_fails(run_vce(CASES / "vce_no_npn.txt", CASES / "vce_good.raw"), "no npn13G2")


# ---------------------------------------------------------------- bad raw files

def test_hand_made_pair():
    result = run_vce(CASES / "vce_listing.txt", CASES / "vce_good.raw")
    assert printed(result) == (pytest.approx(2.0, abs=1e-4), "q.x1.xqb.qnpn13g2")


@pytest.mark.parametrize("name, message", [
    ("vce_missing_node.raw", "node c2 is not saved"),
    ("vce_garbled.raw", "values section holds"),
    ("vce_truncated.raw", "values section holds"),
    ("vce_listing.txt", "no Binary or Values section"),
])
def test_bad_raw_fails(name, message):
    assert_fails(run_vce(CASES / "vce_listing.txt", CASES / name), message)


def test_truncated_binary_fails(runs, tmp_path):
    data = (runs["pulse"] / "tran.raw").read_bytes()
    short = tmp_path / "short.raw"
    short.write_bytes(data[:-100])
    assert_fails(run_vce(runs["pulse"] / "listing.txt", short), "binary section is short")


def test_trailing_garbage_fails(runs, tmp_path):
    data = (runs["pulse"] / "tran.raw").read_bytes()
    longer = tmp_path / "longer.raw"
    longer.write_bytes(data + b"\x00\x01garbage")
    assert_fails(run_vce(runs["pulse"] / "listing.txt", longer), "vce: ")


# ---------------------------------------------------------------- missing files

def test_missing_listing_fails(tmp_path):
    assert_fails(run_vce(tmp_path / "absent.txt", CASES / "vce_good.raw"), "cannot read listing")


def test_missing_raw_fails(tmp_path):
    result = run_vce(CASES / "vce_listing.txt", CASES / "vce_good.raw", tmp_path / "absent.raw")
    assert_fails(result, "cannot read raw file")
