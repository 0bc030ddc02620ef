# RTL in the lane through d_cosim

The lane runs `rtl/lane_logic.sv` (word_2to1 and pi_decode) inside ngspice with Icarus Verilog.
The wrapper is written by hand, and `jeweleye/lane.py` wires the d_cosim instance and its bridges
from one port table (`LOGIC_PORTS`) that lists the lane node of every bit. They carry the demux
outputs, the reset and the pi code into the RTL, and bring clk125, the two words and the pi control
pins back as analog nodes. The wrapper and the table must change together.

## Build

```
make -C benches/cosim          # build/cosim/lane_logic.vvp
make -C benches/cosim reset    # word_2to1 reset test in Icarus
```

The .vvp is compiled with `iverilog -g2012`. The deck names it in `sim_args`, relative to the
folder ngspice runs in, so a deck run from a signoff folder must give the absolute path.

## Ports

| lane_logic port | direction | width | lane nodes, first to last |
|---|---|---|---|
| rst_n | in | 1 | rstn |
| clk250 | in | 1 | clk250 |
| code | in | 7 | code_6..code_0 |
| d_byte | in | 8 | d7..d0 |
| err_byte | in | 8 | err7..err0 |
| clk125 | out | 1 | wclk |
| d_word | out | 16 | w15..w0 |
| err_word | out | 16 | ew15..ew0 |
| ctrl3..ctrl0 | out | 4 x 32 | ctrl_127..ctrl_0, each through 1 kohm to c127..c0 |

Word bit 0 is the earliest bit. `tests/test_rtl.py` joins the wrapper by position in this order,
walks a one through every code, data and error bit, and checks c0..c127 against the decode rule and
the words against the bytes. A swapped control group or byte fails it.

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
