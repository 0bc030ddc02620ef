toy slicers for the slicer deck's searches
* Ideal comparators with the node and source names of benches/slicer.sp. The data threshold is
* raw + gain * (code - 32) at the slicer input, the error threshold is err. Each q takes its
* comparator's decision while clk is high and holds it while clk is low. The data slicer's refs
* settle as an exponential with time constant tref from 40 mV off.
.param raw=7.3m err=-23.2m gain=4.5m tref=10n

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

.model track sw vt=0.9 vh=0.1 ron=10 roff=1e12

.subckt toy_data in_p in_n clk q t0 t1 t2 t3 t4 t5 vdd
Bcode code 0 V = (v(t0) > 0.9) + 2*(v(t1) > 0.9) + 4*(v(t2) > 0.9) + 8*(v(t3) > 0.9) + 16*(v(t4) > 0.9) + 32*(v(t5) > 0.9)
Bdec dec 0 V = (v(in_p) - v(in_n) > raw + gain*(v(code) - 32)) ? v(vdd) : 0
Strack dec q clk 0 track
Chold q 0 1p
Bref_p ref_p 0 V = 1.2 - 40m*exp(-time/tref)
Bref_n ref_n 0 V = 1.2 - 40m*exp(-time/tref)
.ends

.subckt toy_err in_p in_n clk q vdd
Bdec dec 0 V = (v(in_p) - v(in_n) > err) ? v(vdd) : 0
Strack dec q clk 0 track
Chold q 0 1p
.ends
.end
