# ==============================================================================
# test_flow.py         figures of a stock flow run from its reports
# ==============================================================================
import pytest

from measure import flow

STAGE = "sky130hd/sequencer/base"

FINAL_LOG = """\
read_liberty -corner slow /pdk/sky130_fd_sc_hd__ss_n40C_1v28.lib
read_liberty -corner fast /pdk/sky130_fd_sc_hd__ff_n40C_1v56.lib
read_db 6_1_fill.odb
"""

FINAL_SDC = """\
create_clock -name clk -period 200.0000 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 5.
[INFO DRT-0199]   Number of violations = 2.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""

ROUTE_REPORT = """\
violation type: Short
\tsrcs: net:_01_ net:net2
\tbbox = (31.9000, 28.3700) - (32.0400, 28.4600) on Layer met1
violation type: Short
\tsrcs: net:_01_ net:net2
\tbbox = (32.2050, 28.3250) - (32.4950, 28.4600) on Layer met1
"""

LYRDB = """\
<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>sequencer</top-cell>
 <items>
  <item><category>'m1.2'</category><values><value>edge-pair: (0,0;1,0)/(0,1;1,1)</value></values></item>
 </items>
</report-database>
"""


def final_report(max_cap="0", hold_paths=("0.20   slack (MET)", "-0.05   slack (VIOLATED)")):
    def part(title, body):
        return f"\n{'=' * 74}\nfinish {title}\n{'-' * 74}\n{body}\n"
    paths = "\n".join(f"Path Group: clk\n   100.40   data required time\n{' ' * 30}{line}\n"
                      for line in hold_paths)
    return "".join([
        part("report_tns", "tns max -0.35"),
        part("report_worst_slack", "worst slack max -0.35"),
        part("report_checks -path_delay min", paths),
        part("report_checks -path_delay max", "Path Group: clk\n  -0.35   slack (VIOLATED)"),
        part("max_slew_violation_count", "max slew violation count 1"),
        part("max_fanout_violation_count", "max fanout violation count 0"),
        part("max_cap_violation_count", f"max cap violation count {max_cap}"),
        part("setup_violation_count", "setup violation count 1"),
        part("hold_violation_count", "hold violation count 1"),
        part("report_checks -path_delay min reg to reg", "   9.99   slack (MET)"),
    ])


def work(tmp_path, **changes):
    files = {
        f"logs/{STAGE}/6_report.log": FINAL_LOG,
        f"results/{STAGE}/6_final.sdc": FINAL_SDC,
        f"logs/{STAGE}/5_2_route.log": ROUTE_LOG,
        f"reports/{STAGE}/5_route_drc.rpt": ROUTE_REPORT,
        f"reports/{STAGE}/drt_antennas.log": "",
        f"reports/{STAGE}/6_drc.lyrdb": LYRDB,
        f"reports/{STAGE}/6_finish.rpt": final_report(),
    }
    files.update(changes)
    for name, text in files.items():
        if text is None:
            continue
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return str(tmp_path)


def failure(tmp_path, capsys, **changes):
    assert flow.main([work(tmp_path, **changes)]) == 1
    error = capsys.readouterr()
    assert error.out == ""
    return error.err


def test_known_run(tmp_path, capsys):
    assert flow.main([work(tmp_path)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # route 2, antenna pins 1, layout 1, slew 1, setup 1, hold 1
    assert int(out["violations"]) == 7
    assert float(out["setup_slack_ns"]) == pytest.approx(-0.35)
    assert float(out["hold_slack_ns"]) == pytest.approx(-0.05)


def test_missing_report_fails(tmp_path, capsys):
    assert "no such file" in failure(tmp_path, capsys, **{f"reports/{STAGE}/6_drc.lyrdb": None})


def test_garbled_count_fails(tmp_path, capsys):
    changes = {f"reports/{STAGE}/6_finish.rpt": final_report(max_cap="n/a")}
    assert "unparsed count" in failure(tmp_path, capsys, **changes)


def test_no_hold_path_fails(tmp_path, capsys):
    changes = {f"reports/{STAGE}/6_finish.rpt": final_report(hold_paths=("No paths found.",))}
    assert "no hold path" in failure(tmp_path, capsys, **changes)


def test_route_report_and_log_disagree(tmp_path, capsys):
    changes = {f"reports/{STAGE}/5_route_drc.rpt": ""}
    assert "lists 0 violations" in failure(tmp_path, capsys, **changes)


def test_truncated_drc_report_fails(tmp_path, capsys):
    changes = {f"reports/{STAGE}/6_drc.lyrdb": LYRDB[:120]}
    assert "DRC report: unparsed" in failure(tmp_path, capsys, **changes)


def test_one_corner_fails(tmp_path, capsys):
    changes = {f"logs/{STAGE}/6_report.log": FINAL_LOG.replace("-corner fast", "-corner typical")}
    assert "slow and fast expected" in failure(tmp_path, capsys, **changes)


def test_weak_derate_fails(tmp_path, capsys):
    changes = {f"results/{STAGE}/6_final.sdc": FINAL_SDC.replace("1.0500", "1.0200")}
    assert "5% expected" in failure(tmp_path, capsys, **changes)
