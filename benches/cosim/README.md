# RTL in the lane through d_cosim

The lane runs `rtl/lane_logic.sv` (word_2to1 and pi_decode) inside ngspice with Icarus Verilog.
`jeweleye/lane.py` writes the d_cosim instance and its bridges into the lane deck. They carry the
demux outputs, the reset and the pi code into the RTL, and bring clk125, the two words and the pi
control pins back as analog nodes.

## Build

```
make -C benches/cosim          # build/cosim/lane_logic.vvp
make -C benches/cosim reset    # word_2to1 reset test in Icarus
```

The .vvp is compiled with `iverilog -g2012`. The deck names it in `sim_args`, relative to the
folder ngspice runs in, so a deck run from a signoff folder must give the absolute path.

## Ports

| lane_logic port | width | signals, first to last |
|---|---|---|
| lane_in | 25 | rstn, clk250, code6..code0, err7..err0, d7..d0 |
| clk125 | 1 | clk125 |
| words | 32 | err_word15..err_word0, d_word15..d_word0 |
| ctrl3..ctrl0 | 4 x 32 | c127..c0 |

Word bit 0 is the earliest bit.

## Things that break it

- The Icarus shim keeps each port in one 32-bit word. A wider port hangs ngspice in `step()` at the
  first output change, so the control pins are split into four 32-bit ports.
- adc_bridge, dac_bridge and d_cosim each default to 1 ns of delay. All three are set to 1 ps.
- Icarus maps ports in declaration order, inputs first, and each vector most significant bit
  first. Verilator's vlnggen reorders ports, so this file is for Icarus only.
- The module needs a `timescale`.
- An asynchronous reset acts on an edge. Under d_cosim an input that starts low shows Icarus no
  falling edge, so the lane starts rstn high, pulls it low at 0.2 ns and releases it at 1 ns. A
  plain Icarus testbench must likewise start it unknown or high.
