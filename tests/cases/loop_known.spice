* loop_known: a transconductor into R1 || C1, fed back through R2 into R3 || C2, opened at its input
.param gm=1e-4

* FORWARD PATH
g1 out 0 g 0 {gm}
r1 out 0 1meg
c1 out 0 1p

* RETURN PATH
r2 out ret 100k
r3 ret 0 200k
c2 ret 0 2p

* BREAK
vlb g ret dc 0 ac 0
ilb 0 g dc 0 ac 0
rg g 0 1g

.control
set numdgt=10
alter @vlb[acmag] = 1
ac dec 40 10 1g
wrdata loop_known_voltage v(g) v(ret) i(vlb)
alter @vlb[acmag] = 0
alter @ilb[acmag] = 1
ac dec 40 10 1g
wrdata loop_known_current v(g) v(ret) i(vlb)
quit 0
.endc
.end
