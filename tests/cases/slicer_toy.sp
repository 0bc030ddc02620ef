toy slicers for the slicer deck's searches
* Ideal comparators with the node and source names of benches/slicer.sp. The data threshold is
* raw + gain * (code - 32) at the slicer input, the error threshold is err. q follows the decision
* from tq on, and the StrongARM nodes on and op fall only while clk is high.
.param raw=7.3m err=-23.2m gain=4.5m tq=2.75n

Vdd_dut vdd_dut 0 1.8
Vck clk 0 pulse(0 1.8 0.7n 10p 10p 0.45n 1n)
Vcm cm 0 0.9
Voffset_p slicer_p cm 0
Voffset_n slicer_n cm 0
Verr_p err_p cm 0
Verr_n err_n cm 0
Vtrim0 trim_src0 0 0
Vtrim1 trim_src1 0 0
Vtrim2 trim_src2 0 0
Vtrim3 trim_src3 0 0
Vtrim4 trim_src4 0 0
Vtrim5 trim_src5 0 1.8
Rtrim0 trim_src0 trim0 1k
Rtrim1 trim_src1 trim1 1k
Rtrim2 trim_src2 trim2 1k
Rtrim3 trim_src3 trim3 1k
Rtrim4 trim_src4 trim4 1k
Rtrim5 trim_src5 trim5 1k
xdut slicer_p slicer_n clk q trim0 trim1 trim2 trim3 trim4 trim5 vdd_dut toy_data
xerr_ev err_p err_n clk e_ev vdd_dut toy_err

.subckt toy_data in_p in_n clk q t0 t1 t2 t3 t4 t5 vdd
Bcode code 0 V = (v(t0) > 0.9) + 2*(v(t1) > 0.9) + 4*(v(t2) > 0.9) + 8*(v(t3) > 0.9) + 16*(v(t4) > 0.9) + 32*(v(t5) > 0.9)
Bdec dec 0 V = (v(in_p) - v(in_n) > raw + gain*(v(code) - 32)) ? 1 : 0
Bon on 0 V = (v(clk) > 0.9 && v(dec) > 0.5) ? 0 : v(vdd)
Bop op 0 V = (v(clk) > 0.9 && v(dec) < 0.5) ? 0 : v(vdd)
Bq q 0 V = (time > tq) ? v(dec)*v(vdd) : 0
.ends

.subckt toy_err in_p in_n clk q vdd
Bdec dec 0 V = (v(in_p) - v(in_n) > err) ? 1 : 0
Bon on 0 V = (v(clk) > 0.9 && v(dec) > 0.5) ? 0 : v(vdd)
Bop op 0 V = (v(clk) > 0.9 && v(dec) < 0.5) ? 0 : v(vdd)
Bq q 0 V = (time > tq) ? v(dec)*v(vdd) : 0
.ends
