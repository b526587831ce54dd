#!/usr/bin/env python3
"""Sequential equivalence of two gate-level netlists of nitro_seq, proved with SBY on the cells' Liberty functions."""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile

OUTPUTS = ("boost", "ready")
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

# Both netlists start from a reset in the first step, and from then on their outputs are compared at
# every step for every sequence of en and rst_n. SBY's default preparation turns the flops' asynchronous
# clears into clears that act within the same step (async2sync), the same way in both netlists.
MITER = """\
module miter (input clk, input rst_n, input en);
    wire mapped_boost, mapped_ready, routed_boost, routed_ready;

    mapped mapped (.clk(clk), .rst_n(rst_n), .en(en), .boost(mapped_boost), .ready(mapped_ready));
    routed routed (.clk(clk), .rst_n(rst_n), .en(en), .boost(routed_boost), .ready(routed_ready));

    reg started = 1'b0;
    always @(posedge clk) started <= 1'b1;

    always @* begin
        if (!started) assume (!rst_n);
        assert (mapped_{output} == routed_{output});
    end
endmodule
"""

# Any cell left after flattening would be a box with free outputs, so the script stops on it.
SBY = """\
[options]
mode prove

[engines]
abc pdr

[script]
read_liberty -ignore_miss_func cells.lib
read_verilog mapped.v
rename nitro_seq mapped
read_verilog routed.v
rename nitro_seq routed
read_verilog -formal miter.sv
hierarchy -check -top miter
prep -top miter
flatten
select -assert-none t:* t:$* %d

[files]
cells.lib {liberty}
mapped.v {mapped}
routed.v {routed}
miter.sv
"""


class EquivalenceError(Exception):
    pass


def sby_file(mapped, routed, liberty):
    return SBY.format(liberty=liberty, mapped=mapped, routed=routed)


def prove_output(output, mapped, routed, liberty, work):
    folder = os.path.join(work, output)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "miter.sv"), "w") as handle:
        handle.write(MITER.format(output=output))
    config = os.path.join(folder, "equiv.sby")
    with open(config, "w") as handle:
        handle.write(sby_file(mapped, routed, liberty))
    with open(os.path.join(folder, "sby.txt"), "w") as log:
        done = subprocess.run(["sby", "-f", "equiv.sby"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    status_file = os.path.join(folder, "equiv", "status")
    try:
        with open(status_file) as handle:
            status = handle.read().split()
    except OSError:
        status = []
    verdict = status[0] if status else "ERROR"
    if verdict == "PASS" and done.returncode == 0:
        return True
    if verdict == "FAIL":
        return False
    raise EquivalenceError(f"{output}: SBY gave {verdict} (exit {done.returncode}), "
                           f"see {os.path.join(folder, 'sby.txt')}")


def check(mapped, routed, liberty, work):
    for path in (mapped, routed, liberty):
        if not os.path.isfile(path):
            raise EquivalenceError(f"missing file: {path}")
    for tool in ("sby", "yosys", "yosys-abc"):
        if shutil.which(tool) is None:
            raise EquivalenceError(f"missing tool: {tool}")
    paths = [os.path.abspath(path) for path in (mapped, routed, liberty)]
    return {output: prove_output(output, *paths, work) for output in OUTPUTS}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mapped")
    parser.add_argument("routed")
    parser.add_argument("--liberty", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LIBERTY))
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args(argv[1:])

    with tempfile.TemporaryDirectory() as scratch:
        work = os.path.join(options.work or scratch, "seq_equiv")
        if os.path.isdir(work):
            shutil.rmtree(work)
        try:
            proved = check(options.mapped, options.routed, options.liberty, work)
        except EquivalenceError as error:
            print(f"seq_equiv: {error}", file=sys.stderr)
            print("decided = 0")
            return 1
    for output, equal in proved.items():
        print(f"{output}: {'equivalent' if equal else 'NOT equivalent'}")
    print(f"nonequivalent_outputs = {sum(not equal for equal in proved.values())}")
    print("decided = 1")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
