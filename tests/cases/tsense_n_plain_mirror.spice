* tsense_n_plain_mirror.spice: block A start point with a plain PMOS mirror, hand-written test case
* ==============================================================================
*  tsense_n_plain_mirror.spice    start point without cascodes or bias branch
* ==============================================================================
.subckt tsense_n VDD VSS OUT
xM1_0  VO3   VO2 M1_S1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=15
xM1_1  M1_S1 VO2 VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=15
xM2    VO2   VO2 OUT   OUT sky130_fd_pr__nfet_g5v0d10v5 w=1    l=2.5
xM3    OUT   OUT VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=2.5
xM4    VO2   VO3 VDD   VDD sky130_fd_pr__pfet_g5v0d10v5 w=4    l=4
xM5    VO3   VO3 VDD   VDD sky130_fd_pr__pfet_g5v0d10v5 w=4    l=4
xMSI   VDD   SN  VO2   VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2
xMSN   SN    VO2 VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=15
xMSP_0 SN    VO2 MSP_S1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xMSP_1 MSP_S1 VO2 MSP_S2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xMSP_2 MSP_S2 VO2 MSP_S3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xMSP_3 MSP_S3 VO2 VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
* Nets of the cascoded block that the dc decks seed. Here they hang alone
* from VDD and carry no current, so the circuit is the plain mirror's.
RVBP   VBP   VDD 1g
RX4    X4    VDD 1g
RX5    X5    VDD 1g
.ends
