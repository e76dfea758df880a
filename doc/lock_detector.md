# Lock detector

The lock detector judges every reference cycle once the loop is closed. A cycle is good when the PFD's sticky wide flag was clear and exactly one fdiv edge arrived. After 16 good cycles in a row, `locked` is asserted. While locked, one cycle with a wrong count or four wide cycles in a row drop `locked` and set `loss_of_lock`, which stays set until reset. The detector starts a new run of good cycles at once, so `locked` can return while `loss_of_lock` still records the loss.

fdiv is counted in its own domain by a 4-bit Gray counter. The count and the wide flag are both captured on the falling edge of `ref_clk`, then retimed on the rising edge, where the count of the cycle is the difference of two captures, modulo 16. In lock the PFD puts the fdiv edge on the rising edge of `ref_clk`, so the capture sits half a cycle from it, and fdiv jitter of a few hundred picoseconds on either side of the edge does not change the count. Reset is asserted asynchronously and released through two flip-flops on `ref_clk`. The Gray counter is cleared by `rst_n` directly.

## Ports

| Port | Direction | Description |
|---|---|---|
| ref_clk | input | reference clock, 125 MHz |
| rst_n | input | asynchronous reset, active low |
| fdiv | input | divided oscillator, its own clock domain |
| wide | input | sticky wide flag from the PFD |
| locked | output | lock status |
| loss_of_lock | output | lock was lost since reset |
| wide_clear | output | clear pulse for the PFD's wide latch |

`ref` is a reserved word of SystemVerilog, so the clock is named `ref_clk`.

## Clearing the wide flag

`wide_clear` is the XOR of a toggle flip-flop on the falling edge and its copy on the next rising edge. It rises just after the falling edge that captured the flag and falls just after the next rising edge, a pulse of half a cycle with only one XOR input changing at a time. The PFD's latch must be set-dominant, so a wide event that overlaps the pulse still sets the flag for the next capture. With a sustained phase error of 1 ns the flag is set every cycle and `locked` is never asserted.

## Co-simulation in ngspice

The RTL runs in Icarus through d_cosim. Build the `.vvp` before you run a deck:

    make rtl

This runs `iverilog -g2012 -o build/rtl/lock_detector.vvp rtl/lock_detector.sv`, and the cosim bench runs the same command into its own folder. The module has `timescale 1ps/1ps`, and ivlng steps Icarus in units of 1 ps. No wrapper is needed, because ivlng takes the single root module and maps its ports in declaration order, inputs first.

Include the fragment and instantiate it with nodes at 0 and vdd:

    .include $ROOT/rtl/lock_detector_cosim.sp
    xdetector ref_clk rst_n fdiv wide locked loss_of_lock wide_clear lock_detector_cosim

The fragment holds these lines:

    aadc [ref_clk rst_n fdiv wide] [ref_clk_d rst_n_d fdiv_d wide_d] lock_detector_adc
    alogic [ref_clk_d rst_n_d fdiv_d wide_d] [locked_d loss_of_lock_d wide_clear_d] lock_detector_rtl
    adac [locked_d loss_of_lock_d wide_clear_d] [locked loss_of_lock wide_clear] lock_detector_dac
    .model lock_detector_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
    .model lock_detector_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/lock_detector.vvp"] delay=10p)
    .model lock_detector_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

The deck must define the parameter `vdd`, which signoff does at every corner. signoff replaces `$ROOT` and links the `.vvp` into the run's folder, because ngspice lowers the case of a path in `sim_args`. Through the bridges and d_cosim, `wide_clear` crossed half the supply 48 to 62 ps after the `ref_clk` edge that caused it in the cosim bench (20 ps maximum step), because adc_bridge adds up to one time step to an edge.

Note that libvvp runs once a process. A deck may hold one Icarus instance and one transient, so compile all the co-simulated logic of a deck under one top, and start a new ngspice process for every further transient.

## Verification

| Test | What it runs |
|---|---|
| `pytest tests/test_lock_detector.py` | the self-checking testbench `tests/cases/lock_detector_tb.sv` in Icarus, and the cosim bench |
| `python3 benches/cosim_lock.py` | two ngspice runs of the fragment with pulse sources for ref_clk, fdiv and wide |

The testbench models the PFD's set-dominant latch and covers lock after 16 good cycles, runs of 15 good cycles that must not lock, a 1 ns phase error of either sign, loss of lock after four wide cycles but not three, loss of lock on one missing fdiv edge, fdiv jitter of ±300 ps around the reference edge, and reset while locked. The tests fail when Icarus or ngspice is missing.
