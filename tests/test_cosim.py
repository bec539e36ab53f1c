import os
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tools"))
import loop_post  # noqa: E402
import measure  # noqa: E402
from model.loop_bench import place_logic  # noqa: E402

# a few clock cycles of the loop's phase generator through d_cosim, as benches/loop.sp runs it
DECK = """phase generator through d_cosim
.param vddd=1.8
.include {include}
vddd vddd 0 {{vddd}}
vclk clk_src 0 pulse(0 {{vddd}} 0.5u 2n 2n 498n 1u)
rclk clk_src clk 100
vrst rst_src 0 {{vddd}}
rrst rst_src rst_n 1k
rbit bit_cmp 0 1k
xlogic clk rst_n bit_cmp mass_cm mass_p mass_n ref1_int ref1_cm dac1 ao_s ao_t ref2_int ref2_cm dac2 int_rst
+ comp_clk elec cm_ph bit vddd 0 phasegen_cosim
.tran 10n 8.5u
.control
run
wrdata cosim.dat v(comp_clk) v(mass_cm) v(int_rst) v(bit)
.endc
.end
"""


def test_logic_runs_from_a_folder_with_capitals(tmp_path):
    folder = tmp_path / "Loop_Run_In_A_Folder_With_Capitals"
    place_logic(folder)
    (folder / "cosim.sp").write_text(DECK.format(include=os.path.abspath(os.path.join(ROOT, "benches", "phasegen.inc"))))
    done = subprocess.run(["ngspice", "-b", "cosim.sp"], cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (folder / "cosim.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, done.stdout + done.stderr
    loop_post.check_cosim_log(folder / "cosim.log")

    waves = measure.read_wrdata(folder / "cosim.dat", ["comp_clk", "mass_cm", "int_rst", "bit"])
    times = waves["comp_clk"][0]
    loop_post.check_toggles(times, waves["comp_clk"][1], 0.5e-6, 4e-6, 1.8)
    mass_cm = waves["mass_cm"][1]
    assert max(mass_cm) > 1.7 and min(mass_cm) < 0.1
    # the copy starts running, so the integrators' reset never closes
    assert max(waves["int_rst"][1]) < 0.1
