* Comparator bias sinks for benches that drive bound_core alone
* 10 nA into each bias input through an NMOS mirror, as the reference sinks it. An ideal sink would pull an idle input
* below VSS and open the hold-off's pass device. BIAS_SUPPLY is the bench's own source at the supply.
iref BIAS_SUPPLY NREF 10n
xmref NREF NREF 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmsink1 IB1 NREF 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmsink2 IB2 NREF 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmsink3 IB3 NREF 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
