import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/qdll_ctrl.sv"
BENCHES = ROOT / "tests/ctrl"


def simulate(folder, bench, rtl=RTL):
    """Compile BENCH with the controller in Icarus, run it and return its output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    binary = folder / f"{bench}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(rtl), str(BENCHES / f"{bench}.sv")],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300, cwd=folder)
    assert run.returncode == 0, run.stderr
    return run.stdout


def figure(output, name):
    found = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    assert found, f"no '{name}' in the bench output:\n{output[-2000:]}"
    return int(found[-1])


def verdict(output):
    lines = [line for line in output.splitlines() if line in ("PASS", "FAIL")]
    assert lines, f"bench printed no verdict:\n{output[-2000:]}"
    return lines[-1]


# RESET
def test_reset_leaves_no_unknown_output(tmp_path):
    output = simulate(tmp_path, "tb_reset")
    assert figure(output, "unknowns") == 0, output
    assert figure(output, "checks") > 400
    assert verdict(output) == "PASS"


@pytest.mark.parametrize("reset_line", ["      wsel       <= 8'd0;\n", "      wsel_b     <= 8'd0;\n",
                                        "      offset     <= 6'sd0;\n"])
def test_reset_bench_catches_an_unreset_output(tmp_path, reset_line):
    # a copy of the controller with one register left without its reset value
    broken = tmp_path / "qdll_ctrl.sv"
    text = RTL.read_text()
    assert text.count(reset_line) == 1
    broken.write_text(text.replace(reset_line, "", 1))
    output = simulate(tmp_path, "tb_reset", rtl=broken)
    assert figure(output, "unknowns") > 0
    assert verdict(output) == "FAIL"


# FUNCTION
def test_controller_bench(tmp_path):
    output = simulate(tmp_path, "tb_ctrl")
    assert figure(output, "errors") == 0, output
    assert figure(output, "checks") > 10000
    assert verdict(output) == "PASS"


@pytest.mark.parametrize("original, mutant, reason", [
    ("weights[i] = odd ? (3'(i) >= fine) : (3'(i) < fine);",
     "weights[i] = odd ? (3'(i) < fine) : (3'(i) >= fine);",
     "even and odd slice maps swapped"),
    ("use_e  = !coarse[0] || target[2:0] != 3'd0;",
     "use_e  = 1'b1;",
     "chain E moves eagerly"),
    ("ADDR_NBW:    n_bw       <= (reg_wdata[7:0] < 8'd2) ? 4'd2",
     "ADDR_NBW:    n_bw       <= (reg_wdata[7:0] < 8'd1) ? 4'd2",
     "N_bw clamp lets 1 through"),
    ("if (reversal && reversals == 2'd1) lock_next = 1'b1;",
     "if (reversal && reversals == 2'd0) lock_next = 1'b1;",
     "lock at the first reversal"),
    ("probe_short   = (votes + {1'b0, lead_fall}) >= 2'd2;",
     "probe_short   = lead_fall;",
     "probe read from its last sample alone"),
    ("else if (interval_done)          heading = next_low;",
     "else if (interval_done)          heading = next_high;",
     "search keeps the first code that read too long"),
    ("          end else if (walking) begin",
     "          end if (walking) begin",
     "search walk hands the weight to a chain as it moves"),
    ("else if (coarse > goal) toward = {coarse - 5'd1, 3'd0};",
     "else if (coarse > goal) toward = {coarse - 5'd2, 3'd0};",
     "search walk down by two coarse steps"),
    ("5'd7:    next_probe = 5'd11;",
     "5'd7:    next_probe = 5'd15;",
     "probe 11 skipped"),
    ("5'd11:   next_probe = 5'd15;",
     "5'd11:   next_probe = COARSE_MAX;",
     "probe 15 skipped"),
    ("ADDR_LOL:    lol_count  <= (reg_wdata[7:0] < 8'd2) ? 4'd2",
     "ADDR_LOL:    lol_count  <= (reg_wdata[7:0] < 8'd1) ? 4'd1",
     "lol count clamp lets 1 through"),
    ("end else if (!parked) begin",
     "end else begin",
     "park not held"),
    ("              oor_fast_next = 1'b1;",
     "              oor_fast_next = 1'b0;",
     "fast park flagged as slow"),
    ("if (lost_lock) state_next = SEARCH;",
     "if (1'b0) state_next = SEARCH;",
     "lol does not search"),
    ("reference_next  = (lock_q || (state == SEARCH && (finishing || parked))) ? code : reference;",
     "reference_next  = (state == SEARCH && (finishing || parked)) ? code : reference;",
     "reference does not follow the locked code"),
    ("reference_next  = (lock_q || (state == SEARCH && (finishing || parked))) ? code : reference;",
     "reference_next  = lock_q ? code : reference;",
     "reference not taken at the end of a search"),
    ("localparam logic [7:0] REARM_STEPS   = 8'd24;",
     "localparam logic [7:0] REARM_STEPS   = 8'd32;",
     "rearm at four coarse steps"),
    ("if (search_request && state != STANDBY && state != STARTUP)",
     "if (search_request && state != STANDBY && state != STARTUP && state != WAKE)",
     "search command ignored in WAKE"),
    ("wake_count <= 8'd32;",
     "wake_count <= 8'd16;",
     "wake_count resets to 16"),
    ("ADDR_OFFSET: offset     <= ($signed(reg_wdata) > 8'sd31)",
     "ADDR_OFFSET: offset     <= ($signed(reg_wdata) > 8'sd32)",
     "offset clamp lets 32 through"),
    ("($signed(reg_wdata) < -8'sd31) ? -OFFSET_MAX",
     "($signed(reg_wdata) < -8'sd32) ? -OFFSET_MAX",
     "offset clamp lets -32 through"),
    ("walk = state == TRACK && !step_request && offset != applied",
     "walk = state == TRACK && offset != applied",
     "offset walks on correction cycles"),
    ("walk = state == TRACK && !step_request && offset != applied",
     "walk = (state == TRACK || state == WAKE) && !step_request && offset != applied",
     "offset walks in WAKE"),
    ("!((offset > applied) ? (code_a == CODE_MAX || code_b == 8'd0)",
     "!((offset > applied) ? (code_b == 8'd0)",
     "walk takes line A past 184"),
    ("give_way     = step_request && !step_blocked",
     "give_way     = 1'b0 && !step_blocked",
     "corrections push a line past an end"),
    ("offset_up      = give_way ? applied < 6'sd0 : offset > applied;",
     "offset_up      = give_way ? applied > 6'sd0 : offset > applied;",
     "give-way away from 0"),
    ("moves_b  = chain_moves(target_b, index_e_b, index_o_b);",
     "moves_b = 4'd0;",
     "line B steps without its chain moves"),
    ("placement(preset - {{2{clipped[5]}}, clipped});",
     "placement(preset - {{2{applied[5]}}, applied});",
     "preset load keeps an offset that takes line B out of the range"),
    ("{sel_e_b_next, sel_o_b_next, wsel_b_next} = placement(8'd0);",
     ";",
     "search keeps line B's code"),
    ("ADDR_STATUS: reg_rdata <= {offset != applied, oor_fast",
     "ADDR_STATUS: reg_rdata <= {1'b0, oor_fast",
     "no offset_pending in the status"),
    ("ADDR_CODE_B: reg_rdata <= code_b;",
     "ADDR_CODE_B: reg_rdata <= code_a;",
     "CODE_B reads line A"),
])
def test_controller_bench_catches(tmp_path, original, mutant, reason):
    text = RTL.read_text()
    assert original in text, reason
    broken = tmp_path / "qdll_ctrl.sv"
    broken.write_text(text.replace(original, mutant, 1))
    output = simulate(tmp_path, "tb_ctrl", rtl=broken)
    assert verdict(output) == "FAIL", reason


# COSIM LIBRARY
def test_cosim_library_builds_with_expected_ports():
    for tool in ("make", "ngspice", "verilator"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    build = subprocess.run(["make", "-s", "-C", str(ROOT), "ctrl"], capture_output=True, text=True, timeout=600)
    assert build.returncode == 0, build.stdout + build.stderr
    assert (ROOT / "build/ctrl/qdll_ctrl_cosim.so").is_file()
    assert (ROOT / "build/ctrl/ports.txt").read_text().split() == ["ins", "chains", "chains_b", "status"]
