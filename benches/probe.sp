probe bench
Vdd vdd 0 {vdd}
Ib vdd ibias 50u
Xb ibias vdd nbias vdd 0 sololock_bias
XM2 d nbias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vd d 0 0.5
.control
op
echo "vb = $&v(nbias)"
echo "id = $&i(vd)"
echo "ivdd = $&i(vdd)"
.endc
.end
