import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "flow" / "search_flow.tcl"

pytestmark = pytest.mark.skipif(shutil.which("tclsh") is None, reason="tclsh is not installed")

DRIVER = """
source {%s}
set text [read stdin]
if {[catch {%s $text {*}$argv} result]} {
    puts stderr $result
    exit 1
}
puts $result
"""

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 99 violations.
[INFO DRT-0199]   Number of violations = 99.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 2 pin violations.
"""

DRC_REPORT = """\
  violation type: Short
    srcs: net:_102_ net:_117_
    bbox = ( 40.32, 51.66 ) - ( 40.48, 51.82 ) on Layer Metal2
  violation type: Metal Spacing
    srcs: net:trim[3] obstruction:
    bbox = ( 12.1, 30.2 ) - ( 12.3, 30.4 ) on Layer Metal3
"""


def call(procedure, text, *args):
    with tempfile.TemporaryDirectory() as folder:
        driver = Path(folder) / "driver.tcl"
        driver.write_text(DRIVER % (SCRIPT, procedure))
        return subprocess.run(["tclsh", str(driver), *args], input=text, capture_output=True, text=True)


def value(procedure, text, *args):
    result = call(procedure, text, *args)
    assert result.returncode == 0, result.stderr
    return result.stdout.strip()


def refused(procedure, text, *args):
    result = call(procedure, text, *args)
    assert result.returncode != 0
    assert result.stdout == ""
    return result.stderr


# WORST SLACK

def test_slack_read_by_kind():
    text = "[INFO ORD-0030] Using 1 thread(s).\nworst slack max 0.779\nworst slack min 0.392\n"
    assert value("parse_worst_slack", text, "max") == "0.779"
    assert value("parse_worst_slack", text, "min") == "0.392"


def test_negative_slack_kept():
    assert value("parse_worst_slack", "worst slack max -0.120\nworst slack min 0.05\n", "max") == "-0.120"


@pytest.mark.parametrize("text, message", [
    ("", "found 0"),
    ("worst slack min 0.392\n", "found 0"),
    ("worst slack max INF\n", "not a finite number"),
    ("worst slack max 0.7 ns\n", "unparsed line"),
    ("worst slack max 0.779\nworst slack max 0.801\n", "found 2"),
])
def test_slack_garbled_or_missing(text, message):
    assert message in refused("parse_worst_slack", text, "max")


# DETAILED ROUTING

def test_clean_drc_report_is_empty():
    assert value("parse_drc_report", "") == "0"


def test_drc_markers_counted():
    assert value("parse_drc_report", DRC_REPORT) == "2"


@pytest.mark.parametrize("text, message", [
    ("  violation type: Short\n    srcs: net:a net:b\n", "no bbox"),
    ("  violation type: Short\n    srcs: net:a\n    area 0.1\n    bbox = ( 0, 0 ) - ( 1, 1 ) on Layer Metal2\n",
     "unparsed line 'area 0.1'"),
    ("Error: Fail to open DRC report file\n", "unparsed line"),
])
def test_drc_report_garbled(text, message):
    assert message in refused("parse_drc_report", text)


def test_route_log_takes_last_figures():
    assert value("parse_route_log", ROUTE_LOG) == "0 2"


@pytest.mark.parametrize("text, message", [
    (ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = many."), "unparsed line"),
    ("\n".join(line for line in ROUTE_LOG.splitlines() if "DRT-0199" not in line), "Number of violations"),
    ("\n".join(line for line in ROUTE_LOG.splitlines() if "ANT-0002" not in line), "antenna"),
])
def test_route_log_garbled_or_missing(text, message):
    assert message in refused("parse_route_log", text)


# SCRIPT

def test_missing_flow_refused(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "noflow"))
    result = subprocess.run(["tclsh", str(SCRIPT), str(tmp_path / "run")], capture_output=True,
                            text=True, env=environment)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "FLOW_HOME" in result.stderr


@pytest.mark.parametrize("recipe, message", [
    ("\tfalse\n", "make failed"),
    ("\ttrue\n", "missing report"),
])
def test_failed_or_empty_flow_refused(tmp_path, recipe, message):
    flow_home = tmp_path / "flow"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("finish:\n" + recipe)
    environment = dict(os.environ, FLOW_HOME=str(flow_home))
    result = subprocess.run(["tclsh", str(SCRIPT), str(tmp_path / "run")], capture_output=True,
                            text=True, env=environment)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_run_folder_inside_flow_refused(tmp_path):
    flow_home = tmp_path / "flow"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("all:\n")
    environment = dict(os.environ, FLOW_HOME=str(flow_home))
    result = subprocess.run(["tclsh", str(SCRIPT), str(flow_home / "run")], capture_output=True,
                            text=True, env=environment)
    assert result.returncode != 0
    assert result.stdout == ""
    assert not (flow_home / "run").exists()
