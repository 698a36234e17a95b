"""Reset test of the controller in Icarus: python3 -m betdll.resetbench."""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from betdll.corners import ROOT

RTL = ROOT / "rtl"
TOP = "betdll_ctrl"
ADDRESSES = 16

# every output port of betdll_ctrl except reg_rdata, with its width
PORTS = {
    "code": 8, "band": 2, "strobe_pos": 6, "locked": 1,
    "k": 3, "carry": 1, "borrow": 1, "state": 4,
}

BENCH = """`timescale 1ns/1ps
module tb_reset;

  logic        clk_upd = 1'b0;
  logic        clk_reg = 1'b0;
  logic        rst_n = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [31:0] reg_rdata;
{declarations}
  integer address;

  {top} dut (
    .clk_upd(clk_upd), .rst_n(rst_n), .q(8'h70),
    .preset_valid(1'b0), .preset_band(2'd0), .preset_code(8'd0),
    .clk_reg(clk_reg), .reg_addr(reg_addr), .reg_write(1'b0), .reg_wdata(32'd0),
    .reg_rdata(reg_rdata),
{connections}
  );

  always #4.685 clk_upd = ~clk_upd;
  always #5 clk_reg = ~clk_reg;

  function automatic integer unknown_bits(input logic [31:0] value, input integer width);
    unknown_bits = 0;
    for (int i = 0; i < width; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1)
        unknown_bits = unknown_bits + 1;
  endfunction

  initial begin
    #200;
    rst_n = 1'b1;
    repeat (8) @(posedge clk_upd);
    #1;
{port_checks}
    for (address = 0; address < {addresses}; address = address + 1) begin
      @(negedge clk_reg);
      reg_addr = address;
      @(posedge clk_reg);
      #1;
      $display("OUTPUT reg_rdata@%0d 32 %0d", address, unknown_bits(reg_rdata, 32));
    end
    $finish;
  end

endmodule
"""

LINE = re.compile(r"^OUTPUT (\S+) (\d+) (\d+)$")


def bench_text():
    declarations = "".join(f"  logic [{width - 1}:0] {name};\n" for name, width in PORTS.items())
    connections = ",\n".join(f"    .{name}({name})" for name in PORTS)
    port_checks = "\n".join(
        f'    $display("OUTPUT {name} {width} %0d", unknown_bits({{{32 - width}\'d0, {name}}}, {width}));'
        for name, width in PORTS.items())
    return BENCH.format(declarations=declarations, connections=connections, port_checks=port_checks,
                        top=TOP, addresses=ADDRESSES)


def parse(log):
    """Unknown bits and bits checked, summed over the OUTPUT lines; raises when none or a short list."""
    unknown = 0
    checked = 0
    names = set()
    for line in log.splitlines():
        match = LINE.match(line.strip())
        if match:
            names.add(match.group(1))
            checked += int(match.group(2))
            unknown += int(match.group(3))
    expected = len(PORTS) + ADDRESSES
    if len(names) != expected:
        raise ValueError(f"reset test printed {len(names)} of {expected} outputs")
    return unknown, checked


def run(rtl_dir, work):
    """Build and run the reset test on the RTL in rtl_dir; returns (unknown bits, bits checked)."""
    sources = sorted(Path(rtl_dir).glob("*.sv"))
    if not sources:
        raise FileNotFoundError(f"no RTL in {rtl_dir}")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    bench = work / "tb_reset.sv"
    bench.write_text(bench_text())
    image = work / "tb_reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "tb_reset", str(bench), *map(str, sources)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise RuntimeError("iverilog: " + build.stdout + build.stderr)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work, timeout=300)
    if result.returncode != 0:
        raise RuntimeError("vvp: " + result.stdout + result.stderr)
    (work / "reset.log").write_text(result.stdout)
    return parse(result.stdout)


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    try:
        if directory:
            unknown, checked = run(RTL, directory)
        else:
            with tempfile.TemporaryDirectory() as work:
                unknown, checked = run(RTL, work)
    except (RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"reset test did not run: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {unknown}")
    print(f"outputs_checked = {checked}")
    print(f"cpu_s = {sum(os.times()[:4]):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
