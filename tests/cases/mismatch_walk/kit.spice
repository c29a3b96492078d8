* kit devices of the mismatch decks as plain resistors
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
r1 d s 100k
.ends
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
r1 d s 100k
.ends
