.subckt pad_esd pad vdd vss

* ESD DIODES
* Use the _esd variants. The plain diode models put an internal node behind a near-zero series
* resistance, and that node shows tens of uA of false current at a pad fed from kilohms.
* Both diodes are drawn as 2 um stripes so the perimeter follows the area.
XDN vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=65 perim=69 ; pad to vss, about 90 fF at 1.2 V
XDP pad vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=78 perim=82 ; pad to vdd, about 78 fF at 1.2 V

* PAD METAL
* The kit has no metal 5 to substrate device, so the pad is an estimated capacitor.
* 60 um x 60 um on metal 5: 3600 um2 at 6.32 aF/um2 plus 240 um of edge at 38.85 aF/um.
Cpad pad vss 32f

.ends pad_esd
