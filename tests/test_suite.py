import json
import re
import subprocess
import time

import pytest

from aglay import suite

NETLIST = """* {name}: Y = !A
.SUBCKT {name} A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 Y A VDD VDD sg13_lv_pmos w=1.09u l=0.13u ng=1 m=1
.ENDS
"""

KIT_LEF = """VERSION 5.7 ;
MACRO kit_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
END kit_inv_1
MACRO kit_nand2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 3.78 ;
END kit_nand2_1
MACRO kit_bare
  CLASS CORE ;
END kit_bare
END LIBRARY
"""

KIT_TABLE = """lef = "{lef}"

[cells]
synth_good = "kit_nand2_1"
synth_bad = "kit_inv_1"
"""

CLEAN = [
    ("drc", "{cell}", "pass", "no violation"),
    ("lvs", "{cell}", "pass", "2 devices and 4 ports match"),
    ("lvs", "{cell}/port_order", "pass", "as the LEF's pins"),
]


def item(name, status, text):
    return {"name": name, "status": status, "text": text}


def report(*cells, drop=(), extra=()):
    checks = {check: {"status": "pass", "items": []} for check in suite.CHECKS}
    for cell in cells + ("aglay_tap",):
        for check, name, status, text in CLEAN:
            if (check, cell) not in drop:
                checks[check]["items"].append(item(name.format(cell=cell), status, text))
    checks["abutment"]["items"].append(item("rows_3.36um", "pass", "no violation on 10 side-by-side junctions"))
    for check, name, status, text in extra:
        checks[check]["items"].append(item(name, status, text))
    return {"verdict": "PARTIAL", "checks": checks}


class Fake:
    """Builds and a signoff run as the subprocesses would leave them."""

    def __init__(self, tmp_path, builds, report, last="SIGNOFF PARTIAL suite (not signed off)"):
        self.out = tmp_path / "out"
        self.report = tmp_path / "signoff" / "report.json"
        self.builds = builds
        self.content = report
        self.last = last

    def __call__(self, command, **options):
        if command[0] == "signoff":
            if self.content is not None:
                self.report.parent.mkdir(parents=True, exist_ok=True)
                text = self.content if isinstance(self.content, str) else json.dumps(self.content)
                self.report.write_text(text)
            code = 0 if self.last.split()[1] in suite.ACCEPTED else 1
            return subprocess.CompletedProcess(command, code, f"signoff 1.6c: suite\n{self.last}\n", None)
        cell = command[-1]
        code, stderr = self.builds.get(cell, (0, ""))
        if code == 0:
            (self.out / "gds").mkdir(parents=True, exist_ok=True)
            (self.out / "gds" / f"{cell}.gds").write_bytes(b"")
            record = {key: None for key in suite.BUILD_KEYS}
            record.update(cell=cell, devices=2, sites=3, width_um=1.44, metal2_shapes=0, wire_um={}, seconds=0.5)
            (self.out / "cells" / cell).mkdir(parents=True, exist_ok=True)
            (self.out / "cells" / cell / "build.json").write_text(json.dumps(record))
        return subprocess.CompletedProcess(command, code, f"{cell}: candidate 1 (order 1, 3 sites): built\n", stderr)


@pytest.fixture
def netlists(tmp_path):
    folder = tmp_path / "synth"
    folder.mkdir()
    for name in ("synth_good", "synth_bad"):
        (folder / f"{name}.cdl").write_text(NETLIST.format(name=name))
    (tmp_path / "kit.lef").write_text(KIT_LEF)
    (folder / "kit.toml").write_text(KIT_TABLE.format(lef=tmp_path / "kit.lef"))
    return folder


def run_suite(tmp_path, netlists, monkeypatch, fake):
    monkeypatch.setattr(suite, "write_lef", lambda *args: None)
    monkeypatch.setattr(suite, "report_path", lambda config: fake.report)
    return suite.main(["--cdl", str(netlists), "--out", str(fake.out), "--config", "signoff/suite.toml"], run=fake)


def test_passing_and_failing_cells_are_listed(tmp_path, netlists, monkeypatch, capsys):
    failing = ("drc", "synth_bad/M1.b", "fail", "KLayout: 1 of 'Min. Metal1 space = 0.18' at (0.5, 1.2)")
    content = report("synth_good", "synth_bad", drop=[("drc", "synth_bad")], extra=[failing])
    fake = Fake(tmp_path, {}, content)
    assert run_suite(tmp_path, netlists, monkeypatch, fake) == 0
    printed = capsys.readouterr().out
    assert "| synth_good | 2 | 3 | 1.44 | kit_nand2_1 | 4 | 1.92 | - | - | 0 | pass | pass | pass |" in printed
    assert "| synth_bad | 2 | 3 | 1.44 | kit_inv_1 | 3 | 1.44 | - | - | 0 | fail: M1.b: KLayout: 1 of 'Min. Metal1" in printed
    assert "width of the 2 built cells 2.88 um against 3.36 um of their kit cells (86%), 0 not built" in printed
    assert "1 of 2 cells clean in drc, lvs and abutment" in printed
    assert "synth_bad: candidate 1 (order 1, 3 sites): built\nsynth_bad: built" in printed
    assert (fake.out / "suite.md").read_text().splitlines()[-1] == "1 of 2 cells clean in drc, lvs and abutment"


def test_abutment_failure_is_laid_on_the_cell_it_names(tmp_path, netlists, monkeypatch, capsys):
    failing = ("abutment", "rows_3.36um/pSD.i", "fail", "KLayout: 2 of 'pSD.i', first in aglay_tap (0.2, 3.5) with synth_bad (0.7, 3.2)")
    fake = Fake(tmp_path, {}, report("synth_good", "synth_bad", extra=[failing]))
    assert run_suite(tmp_path, netlists, monkeypatch, fake) == 0
    rows = {line.split(" | ")[0]: line for line in capsys.readouterr().out.splitlines() if line.startswith("| synth")}
    assert "fail: rows_3.36um/pSD.i" in rows["| synth_bad"]
    assert "undecided: rows_3.36um/pSD.i" in rows["| synth_good"]


def test_row_failure_that_names_no_cell_leaves_every_cell_undecided(tmp_path, netlists, monkeypatch, capsys):
    # pSD.i names the tap and synth_bad only, and M1.b names no cell, so neither clears synth_good
    named = ("abutment", "rows_3.36um/pSD.i", "fail", "KLayout: 1 of 'pSD.i', first in aglay_tap (0.2, 3.5) with synth_bad (0.7, 3.2)")
    anonymous = ("abutment", "rows_3.36um/M1.b", "fail", "KLayout: 1 of 'M1.b' at (3.1, 3.36)")
    for extra in ([named, anonymous], [anonymous, named]):
        fake = Fake(tmp_path, {}, report("synth_good", "synth_bad", extra=extra))
        assert run_suite(tmp_path, netlists, monkeypatch, fake) == 0
        printed = capsys.readouterr().out
        rows = {line.split(" | ")[0]: line for line in printed.splitlines() if line.startswith("| synth")}
        assert "fail: rows_3.36um/pSD.i" in rows["| synth_bad"]
        assert f"undecided: {extra[0][1]}" in rows["| synth_good"]
        assert "0 of 2 cells clean in drc, lvs and abutment" in printed


def test_passing_rows_clear_an_unnamed_cell():
    rows = report("synth_good")
    assert suite.judge(rows, "synth_good", {"synth_good", "aglay_tap"})["abutment"] == "pass"


def test_missing_report_fails(tmp_path, netlists, monkeypatch, capsys):
    fake = Fake(tmp_path, {}, None)
    assert run_suite(tmp_path, netlists, monkeypatch, fake) == 1
    assert "no signoff report" in capsys.readouterr().err


def test_garbled_report_fails(tmp_path, netlists, monkeypatch, capsys):
    fake = Fake(tmp_path, {}, '{"checks": {"drc": ')
    assert run_suite(tmp_path, netlists, monkeypatch, fake) == 1
    assert "is not JSON" in capsys.readouterr().err


def test_report_without_a_cells_drc_item_fails(tmp_path, netlists, monkeypatch, capsys):
    fake = Fake(tmp_path, {}, report("synth_good", "synth_bad", drop=[("drc", "synth_bad")]))
    assert run_suite(tmp_path, netlists, monkeypatch, fake) == 1
    assert "drc has no item of synth_bad" in capsys.readouterr().err


def test_signoff_fail_verdict_fails(tmp_path, netlists, monkeypatch, capsys):
    fake = Fake(tmp_path, {}, report("synth_good", "synth_bad"), last="SIGNOFF FAIL suite (not signed off)")
    assert run_suite(tmp_path, netlists, monkeypatch, fake) == 1
    assert "signoff ended in SIGNOFF FAIL" in capsys.readouterr().err


@pytest.mark.parametrize("code, stderr", [
    (2, "usage: python -m aglay.build [-h]\nerror: unrecognized arguments\n"),
    (1, 'Traceback (most recent call last):\n  File "x.py", line 1\nKeyError: \'w\'\n'),
    (-9, ""),
])
def test_crashed_build_fails(tmp_path, netlists, monkeypatch, capsys, code, stderr):
    fake = Fake(tmp_path, {"synth_bad": (code, stderr)}, report("synth_good", "synth_bad"))
    assert run_suite(tmp_path, netlists, monkeypatch, fake) == 1
    assert "build of synth_bad crashed" in capsys.readouterr().err


def test_build_error_is_a_miss_with_its_first_line(tmp_path, netlists, monkeypatch, capsys):
    stderr = "build: net Y cannot be routed on Metal1 after 6 attempts\nsecond line of the message\n"
    missing = "layout of synth_bad: there is no file out/gds/synth_bad.gds"
    content = report("synth_good", extra=[
        ("drc", "synth_bad", "error", missing), ("lvs", "synth_bad", "error", missing),
        ("abutment", "synth_bad", "error", missing),
    ])
    fake = Fake(tmp_path, {"synth_bad": (1, stderr)}, content)
    assert run_suite(tmp_path, netlists, monkeypatch, fake) == 0
    printed = capsys.readouterr().out
    assert "| synth_bad | 2 | - | - | kit_inv_1 | 3 | 1.44 | - | - | - | - | - | - |" in printed
    assert "width of the 1 built cells 1.44 um against 1.92 um of their kit cells (75%), 1 not built" in printed
    assert "net Y cannot be routed on Metal1 after 6 attempts |" in printed
    assert "second line" not in printed
    assert "1 of 2 cells clean" in printed
    assert not (fake.out / "gds" / "synth_bad.gds").exists()


@pytest.mark.parametrize("code, stderr, status", [
    (0, "", "built"),
    (1, "build: placement: no order fits\n", "miss"),
    (1, "magic: warning\n", "crash"),
    (3, "", "crash"),
])
def test_build_outcomes(code, stderr, status):
    assert suite.classify(code, stderr)[0] == status


@pytest.mark.parametrize("output", ["", "signoff 1.6c: suite\n", "SIGNOFF ERROR suite: cannot read\n"])
def test_verdict_without_open_or_pass_fails(output):
    with pytest.raises(suite.SuiteError):
        suite.verdict(output)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('synth_bad = "kit_inv_1"\n', ""), "names no kit cell for synth_bad"),
    (lambda text: text + 'synth_gone = "kit_inv_1"\n', "names synth_gone, which has no netlist"),
    (lambda text: text.replace("kit_inv_1", "kit_nor2_1"), "has no macro kit_nor2_1"),
    (lambda text: text.replace("kit_inv_1", "kit_bare"), "macro kit_bare of .* has no SIZE"),
    (lambda text: text.replace("kit.lef", "none.lef"), "kit LEF not found: .*none.lef"),
    (lambda text: text.replace('"kit_inv_1"', "kit_inv_1"), "cannot read the kit table"),
    (lambda text: text.replace('synth_bad = "kit_inv_1"', "synth_bad = 1"), "the kit cell of synth_bad is not a name"),
    (lambda text: text.replace("[cells]", "[kit]"), "needs lef, the kit's LEF, and a \\[cells\\] table"),
])
def test_kit_table_faults_stop_the_suite_before_any_build(tmp_path, netlists, monkeypatch, capsys, change, message):
    table = netlists / "kit.toml"
    table.write_text(change(table.read_text()))
    fake = Fake(tmp_path, {}, report("synth_good", "synth_bad"))
    assert run_suite(tmp_path, netlists, monkeypatch, fake) == 1
    printed = capsys.readouterr()
    assert re.search(message, printed.err), printed.err
    assert "candidate" not in printed.out


def test_missing_kit_table_fails(tmp_path, netlists, monkeypatch, capsys):
    (netlists / "kit.toml").unlink()
    fake = Fake(tmp_path, {}, report("synth_good", "synth_bad"))
    assert run_suite(tmp_path, netlists, monkeypatch, fake) == 1
    assert "cannot read the kit table" in capsys.readouterr().err


def test_garbled_kit_lef_fails(tmp_path, netlists):
    (tmp_path / "kit.lef").write_text("MACRO kit_inv_1\n  SIZE 1.44 BY ;\nEND kit_inv_1\n")
    with pytest.raises(suite.SuiteError, match="cannot read the kit LEF"):
        suite.read_kit(netlists / "kit.toml", ["synth_bad", "synth_good"])


def test_width_total_takes_built_cells_only():
    kit = {"synth_a": suite.Kit("kit_a", 1.92), "synth_b": suite.Kit("kit_b", 1.44), "synth_c": suite.Kit("kit_c", 3.84)}
    built = lambda cell, width: suite.Build(cell, 2, "built", 1.0, record={"width_um": width})
    for builds in ([built("synth_a", 2.88), built("synth_b", 1.44)], [built("synth_b", 1.44), built("synth_a", 2.88)]):
        builds.append(suite.Build("synth_c", 10, "miss", 1.0, "build: no route", record={"width_um": 9.6}))
        assert suite.width_total(builds, kit) == (
            "width of the 2 built cells 4.32 um against 3.36 um of their kit cells (129%), 1 not built")


def test_committed_kit_table_names_every_suite_netlist():
    folder = suite.ROOT / "tests" / "cases" / "synth"
    cells = sorted(path.stem for path in folder.glob("*.cdl"))
    kit = suite.read_kit(folder / "kit.toml", cells)
    assert kit["synth_nand2_kitsize"] == suite.Kit("sg13g2_nand2_1", 1.92)
    assert kit["synth_xor2"] == suite.Kit("sg13g2_xor2_1", 3.84)
    assert kit["synth_inv_small"].cell == "sg13g2_inv_1"


def test_parallel_builds_print_in_cell_order(tmp_path, netlists, monkeypatch, capsys):
    # synth_bad sorts first and finishes last
    class Slow(Fake):
        def __call__(self, command, **options):
            if command[-1] == "synth_bad":
                time.sleep(0.3)
            return super().__call__(command, **options)

    fake = Slow(tmp_path, {}, report("synth_good", "synth_bad"))
    monkeypatch.setattr(suite, "write_lef", lambda *args: None)
    monkeypatch.setattr(suite, "report_path", lambda config: fake.report)
    arguments = ["--cdl", str(netlists), "--out", str(fake.out), "--config", "signoff/suite.toml", "--jobs", "2"]
    assert suite.main(arguments, run=fake) == 0
    printed = capsys.readouterr().out
    assert printed.index("synth_bad: built") < printed.index("synth_good: built")


@pytest.mark.parametrize("jobs, code", [("0", 1), ("1", 0)])
def test_jobs_must_be_at_least_one(tmp_path, netlists, monkeypatch, capsys, jobs, code):
    fake = Fake(tmp_path, {}, report("synth_good", "synth_bad"))
    monkeypatch.setattr(suite, "write_lef", lambda *args: None)
    monkeypatch.setattr(suite, "report_path", lambda config: fake.report)
    arguments = ["--cdl", str(netlists), "--out", str(fake.out), "--config", "signoff/suite.toml", "--jobs", jobs]
    assert suite.main(arguments, run=fake) == code
    assert ("--jobs must be at least 1" in capsys.readouterr().err) == (code == 1)
