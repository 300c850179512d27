import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import datasheet  # noqa: E402
from datasheet import DatasheetError, Value  # noqa: E402

CORNERS = {"tt_027C_1v80": {}, "ss_n40C_1v62": {}, "ff_085C_1v98": {}}

VALUES = """row,where,value,unit,netlist
nl,tt_027C_1v80,0.0266166846,%,layout
nl,ss_n40C_1v62,0.011009235,%,layout
nl_mismatch,tt_027C_1v80 sample 3,0.0228447506,%,schematic
offset_mismatch,"tt_027C_1v80, sigma of 8 samples",0.852652735355682,%,schematic
fdc_reset,tt_027C_1v80,0.0,,configured
"""

# The step table and figures as vf's post script prints them, cut short.
POST_LOG = """step  input                 f_A MHz    f_B MHz     fd MHz  dev % span  drift %  note
   0  -300.0 mV            23.75261   31.88904   -8.13643     -0.0206   0.0068
   1  -240.0 mV            24.59022   31.09653   -6.50631     +0.0021   0.0038
   2  -240.0 mV vdd+30m    25.50502   31.90614   -6.40112               0.0093  supply, vdd +29.91 mV at the macro
   3  -2.0 mV              27.85005   27.91297   -0.06292     -0.0479   0.0092  near
   4  +0.0 mV              27.88181   27.88455   -0.00274     -0.0112   0.0058
   5  +300.0 mV            31.88762   23.75250   +8.13512     +0.0237   0.0115
   6  inp 0 inn 0          43.27931   43.27960   -0.00028                       rail
   7  inp vdd inn 0        43.27017    0.00000  +43.27017                       B stalled

span_mhz = 16.2715461
nl_pct = 0.0479024021
offset_pct = -0.0168506501
"""

# ngspice prints measures with their window, and print lines bare.
RUN_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
idd_on              =  -2.415194e-04 from=  4.220000e-07 to=  7.220000e-07
idd_active_ua = 2.4151940000e+02
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| nonlinearity | at most 0.2 | 0.072463 | % | ff_n40C_1v98 | 0.01059 | 0.072463 | met on the schematic |
| pin current | at most 10 | 16.787 | nA | ff_085C_1v98 | 0.0046044 | 16.787 | missed on the schematic |
| SNDR | at least 46 |  | dB |  |  |  | not measured |
| SFDR | at least 56 |  | dB |  |  |  | not measured (stretch) |
| offset sigma | no limit | 0.85265 | % | tt_027C_1v80, sigma of 8 samples | 0.85265 | 0.85265 | measured on the schematic (stretch) |
"""


def _write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# VALUES

def test_values_known_answers(tmp_path):
    values = datasheet.read_values(_write(tmp_path, "values.csv", VALUES), CORNERS)
    assert [value.row for value in values] == ["nl", "nl", "nl_mismatch", "offset_mismatch",
                                               "fdc_reset"]
    assert values[1].corner == "ss_n40C_1v62"
    assert values[1].value == pytest.approx(0.011009235)
    assert values[2].sample == 3 and values[2].corner == "tt_027C_1v80"
    assert values[3].statistic == "sigma of 8 samples"
    assert values[3].value == pytest.approx(0.852652735355682)
    assert values[4].value == 0 and values[4].unit == ""


@pytest.mark.parametrize("line", [
    "nl,tt_027C_1v80,0.02x,%,layout",
    "nl,tt_027C_1v80,,%,layout",
    "nl,tt_027C_1v80,nan,%,layout",
    "nl,tt_027C_1v80,0.02,%",
    "nl,nokit_corner,0.02,%,layout",
])
def test_values_garbled_line_fails(tmp_path, line):
    path = _write(tmp_path, "values.csv", VALUES + line + "\n")
    with pytest.raises(DatasheetError):
        datasheet.read_values(path, CORNERS)


def test_values_wrong_header_fails(tmp_path):
    path = _write(tmp_path, "values.csv", VALUES.replace("row,where", "row,corner", 1))
    with pytest.raises(DatasheetError):
        datasheet.read_values(path, CORNERS)


def test_values_missing_file_fails(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_values(tmp_path / "values.csv", CORNERS)


# FIGURES

def test_figures_known_answers(tmp_path):
    figures = datasheet.read_figures(_write(tmp_path, "post.log", POST_LOG))
    assert figures == pytest.approx({"span_mhz": 16.2715461, "nl_pct": 0.0479024021,
                                     "offset_pct": -0.0168506501})


def test_measure_lines_are_figures(tmp_path):
    figures = datasheet.read_figures(_write(tmp_path, "run.log", RUN_LOG))
    assert figures["idd_active_ua"] == pytest.approx(241.51940)
    assert figures["idd_on"] == pytest.approx(-2.415194e-4)
    assert "TEMP" not in figures


def test_missing_figure_fails(tmp_path):
    path = _write(tmp_path, "post.log", POST_LOG)
    figures = datasheet.read_figures(path)
    assert datasheet.figure(figures, "nl_pct", path) == pytest.approx(0.0479024021)
    with pytest.raises(DatasheetError, match="fmax_mhz"):
        datasheet.figure(figures, "fmax_mhz", path)


@pytest.mark.parametrize("line", [
    "fmax_mhz = 31.8x",
    "fmax_mhz =",
    "fmax_mhz = 31.9 MHz",
    "fmax_mhz = inf",
    "span_mhz = 16.3",
])
def test_garbled_figure_line_fails(tmp_path, line):
    path = _write(tmp_path, "post.log", POST_LOG + line + "\n")
    with pytest.raises(DatasheetError):
        datasheet.read_figures(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.read_figures(tmp_path / "post.log")


BLOCK_LOG = """active run: 900 s of CPU
valid rises 643.1 ns after en; window 772.05 to 1072.05 ns (30 clock periods)

block                                                              uA
rings and their networks, through the headers                      90.10
restorers                                                          30.25
logic, routed cells and wires                                      80.00
sum of the blocks                                                 200.35
whole, at the vdd pin                                             200.35
difference                                                          0.001

idd_active_ua = 200.35
"""


def test_block_table_known_answers(tmp_path):
    blocks, totals = datasheet.read_block_table(_write(tmp_path, "command.log", BLOCK_LOG))
    assert blocks == [("rings and their networks, through the headers", pytest.approx(90.10)),
                      ("restorers", pytest.approx(30.25)),
                      ("logic, routed cells and wires", pytest.approx(80.00))]
    assert totals == pytest.approx({"sum": 200.35, "whole": 200.35, "difference": 0.001})


@pytest.mark.parametrize("broken", [
    BLOCK_LOG.replace("difference                                                          0.001\n", ""),
    BLOCK_LOG.replace("30.25", "30.2x"),
    BLOCK_LOG.replace("block  ", "blocks "),
    BLOCK_LOG + "block again\n",
])
def test_garbled_block_table_fails(tmp_path, broken):
    with pytest.raises(DatasheetError):
        datasheet.read_block_table(_write(tmp_path, "command.log", broken))


def test_labelled_time(tmp_path):
    path = _write(tmp_path, "post.log", "en rises                  20.050 ns\n"
                                        "valid rises              663.005 ns\n")
    assert datasheet.labelled_time(path, "valid rises") == pytest.approx(663.005e-9)
    with pytest.raises(DatasheetError):
        datasheet.labelled_time(path, "fd settles")


# STEP TABLE

def test_steps_known_answers(tmp_path):
    steps = datasheet.read_steps(_write(tmp_path, "post.log", POST_LOG))
    assert [step.index for step in steps] == list(range(8))
    first, supply, near, rail = steps[0], steps[2], steps[3], steps[7]
    assert first.vid == pytest.approx(-0.3)
    assert (first.fa, first.fb, first.fd) == pytest.approx((23.75261, 31.88904, -8.13643))
    assert first.deviation == pytest.approx(-0.0206) and first.note == ""
    assert supply.deviation is None and supply.drift == pytest.approx(0.0093)
    assert supply.note.startswith("supply") and not supply.on_line
    assert near.vid == pytest.approx(-0.002) and near.note == "near" and near.on_line
    assert rail.vid is None and rail.fb == 0 and rail.note == "B stalled"
    assert [step.vid for step in steps if step.on_line] == pytest.approx([-0.3, -0.24, -0.002, 0, 0.3])


@pytest.mark.parametrize("broken", [
    "   1  -240.0 mV            24.59022   31.09653\n",
    "   1  -240.0 mV            24.59022   31.0x653   -6.50631     +0.0021   0.0038\n",
    "   1  -240.0 mV            24.59022   31.09653   -6.50631     +0.0021   0.0038  ?\n",
    "   1  -240.0 mV            24.59022   31.09653   -6.50631\n",
    "   9  -240.0 mV            24.59022   31.09653   -6.50631     +0.0021   0.0038\n",
])
def test_garbled_step_fails(tmp_path, broken):
    lines = POST_LOG.splitlines(keepends=True)
    lines[2] = broken
    with pytest.raises(DatasheetError):
        datasheet.read_steps(_write(tmp_path, "post.log", "".join(lines)))


def test_missing_step_table_fails(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_steps(_write(tmp_path, "post.log", POST_LOG.split("\n", 1)[1]))


# WORST VALUE

def _values(*numbers):
    return [Value("row", f"corner_{index}", number, "") for index, number in enumerate(numbers)]


@pytest.mark.parametrize("numbers", [(1.0, 3.0), (3.0, 1.0)])
def test_worst_against_a_maximum(numbers):
    assert datasheet.worst(_values(*numbers), None, 10).value == 3.0


@pytest.mark.parametrize("numbers", [(14.1, 17.8), (17.8, 14.1)])
def test_worst_against_a_minimum(numbers):
    assert datasheet.worst(_values(*numbers), 12, None).value == 14.1


@pytest.mark.parametrize("numbers, expected", [
    ((-0.08, 0.05), -0.08), ((0.05, -0.08), -0.08),
    ((0.08, -0.05), 0.08), ((-0.05, 0.08), 0.08),
])
def test_worst_between_two_limits(numbers, expected):
    assert datasheet.worst(_values(*numbers), -0.1, 0.1).value == expected


def test_worst_keeps_its_corner():
    values = _values(0.2, 0.9, 0.4)
    assert datasheet.worst(values, None, 1).corner == "corner_1"
    assert datasheet.worst(list(reversed(values)), None, 1).corner == "corner_1"


def test_worst_of_nothing_fails():
    with pytest.raises(DatasheetError):
        datasheet.worst([], None, 1)


# STATUS AND PENDING

def test_statuses(tmp_path):
    statuses = datasheet.read_statuses(_write(tmp_path, "table.md", TABLE))
    assert statuses == {"nonlinearity": ("met", False), "pin current": ("missed", False),
                        "SNDR": ("not measured", False), "SFDR": ("not measured", True),
                        "offset sigma": ("measured", True)}


def test_unknown_status_fails(tmp_path):
    path = _write(tmp_path, "table.md", TABLE.replace("missed on the schematic", "waived"))
    with pytest.raises(DatasheetError):
        datasheet.read_statuses(path)


def test_pending_reason(tmp_path):
    path = _write(tmp_path, "pending", "isetta:spec:iin_pd 16.8 nA at ff and 85 C\n"
                                       "isetta:spec:fdc_* the flow is not built\n"
                                       "supply_impedance the benches feed vdd from an ideal source\n")
    rows, own = datasheet.read_pending(path)
    assert datasheet.pending_reason(rows, "isetta", "spec", "iin_pd") == "16.8 nA at ff and 85 C"
    assert datasheet.pending_reason(rows, "isetta", "spec", "fdc_hold") == "the flow is not built"
    assert datasheet.pending_reason(rows, "isetta", "spec", "nl") is None
    assert datasheet.pending_reason(rows, "isetta_core", "spec", "iin_pd") is None
    assert own == [("supply_impedance", "the benches feed vdd from an ideal source")]


def test_pending_without_reason_fails(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_pending(_write(tmp_path, "pending", "isetta:spec:nl\n"))


# NUMBERS AND CODES

def test_number_format():
    assert datasheet.number(0.2) == "0.2"
    assert datasheet.number(241.5194) == "241.5"
    assert datasheet.number(-0.0735966587) == "-0.0736"
    assert datasheet.number(20756.836, 5) == "20757"
    assert datasheet.number(0.0) == "0"
    with pytest.raises(DatasheetError):
        datasheet.number(float("nan"))


def test_codes_of_the_wrong_length_fail(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_codes(_write(tmp_path, "codes.txt", "0\n1\n-1\n"))
    lines = ["0"] * datasheet.SINE_SAMPLES
    lines[5] = "1.5"
    with pytest.raises(DatasheetError):
        datasheet.read_codes(_write(tmp_path, "codes.txt", "\n".join(lines) + "\n"))


# SUPPLY EFFECTS

class FixedFigures:
    def __init__(self, **figures):
        self.values = figures

    def figure(self, bench, corner, name):
        return self.values[name]


@pytest.mark.parametrize("positive, negative, gain_pct, ripple_mv", [
    # opposite changes scale the gain: 7 MHz/V over 0.8 of a 16 MHz span is 54.7 %/V, and
    # sidebands of (0.547 v)^2 / 2 reach 0.259 of the -59 dB error at v = 1.476 mV
    (-3.5, 3.5, -54.6875, 1.4764),
    (3.5, -3.5, 54.6875, 1.4764),
    # equal changes shift the offset: 1 MHz/V against a 7.13 MHz sine amplitude
    (1.0, 1.0, 0.0, 4.0708),
])
def test_supply_effects_of_known_sensitivities(positive, negative, gain_pct, ripple_mv):
    macro = FixedFigures(span_mhz=16.0, fd_vdd_pos_mhz_v=positive, fd_vdd_neg_mhz_v=negative,
                         sndr_db=59.0)
    gain, ripple = datasheet.supply_effects(macro, "tt_027C_1v80")
    assert gain == pytest.approx(gain_pct, rel=1e-6)
    assert ripple == pytest.approx(ripple_mv, rel=1e-4)
