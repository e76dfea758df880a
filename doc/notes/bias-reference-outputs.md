# Reference outputs of bias

Every reference voltage of the block comes from one current-mode bandgap on the kit's PNP (sky130_fd_pr__pnp_05v5_W3p40L3p40, one unit against eight). A two-stage amplifier with PMOS inputs holds the two PNP branches equal, and the branch current is Vbe/R2 plus Vt ln(8)/R1. Eight times that current runs down one res_high_po string, so each tap is a resistor ratio times Vbe and Vt and does not follow vdd or the resistor corner. Each tap then passes a two-pole RC filter (60 kOhm with 10 pF, then 600 kOhm with 2 pF) to its port.

| Port | Value | Source | Load it expects |
|---|---|---|---|
| vset | 0.400 V | string tap and filter | gate only |
| vref | 0.750 V | string tap and filter | gate only (regulator's error amplifier) |
| vmid | 0.850 V | string tap and filter | gates only |
| vbias_var | vmid + 0.400 V | string tap and filter, 600 kOhm with 2 pF at the port | varactor gate resistors |
| vmid_clamp | vmid | two-stage buffer with 30 pF at its output | loop filter clamp gate |
| ibias_cp | 20 uA sourced | vmid across 42.5 kOhm of res_high_po | pump's reference |
| ref_good | logic high when vmid is above 0.42 vdd | comparator and two inverters | logic input |

The beta multiplier still sets ibias_div (100 uA), ibias_det and ibias_amp (10 uA each), fixed_bias (28 uA sunk) and cell_bias (60 uA sunk). While core_enable is low, the cascode gates of fixed_bias and cell_bias are pulled to vss and both sinks are off.

## Bias wait

Use a bias wait of 2500 reference cycles (20 us). The bias bench reads the last 1% crossing of any filtered output at 10.6, 14.2 and 7.9 us after a 1 us vdd ramp at tt, ss_hot and ff_cold, and ref_good rises at 5.0 to 7.2 us, when vmid has reached 85 to 93% of its value.

## Changing the varactor's gate offset

vbias_var minus vmid is vmid times the ratio of xstrvar to the resistance below vmid. To move the offset, scale the resistance of xstrvar by the new offset over 0.4 V. The other taps do not move. The string's mirror has 0.45 V of headroom at 1.71 V with vbias_var at 1.25 V, so a larger offset takes headroom from it.

## Reference good at low supply

ref_good compares vmid with a vdd divider, so it means something only with vdd in its range. During the 100 us ramp of the bias bench it is high near vdd = 0.5 V, where no logic works, and again from vdd = 1.473 V, when vmid is 73% of its value and still rising. vmid passes 80% at 1.487 V. Hold the logic in reset until vdd is within its range.
