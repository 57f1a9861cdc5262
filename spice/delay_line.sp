.subckt delay_line_buffer vdd vss a y
Nin_p mid a vdd vdd pmos_lvt l=20n nfin=1
Nin_n mid a vss vss nmos_lvt l=20n nfin=1
Nout_p y mid vdd vdd pmos_lvt l=20n nfin=2 $ sets the step, 9.4 to 9.6 ps at tt with a buffer and a mux input on y
Nout_n y mid vss vss nmos_lvt l=20n nfin=2
Cmid mid vss {0.15f*wscale}
.ends delay_line_buffer

* tap gate of the select, the tap on the upper device
.subckt delay_line_nand vdd vss a b y
Npa y a vdd vdd pmos_lvt l=20n nfin=1
Npb y b vdd vdd pmos_lvt l=20n nfin=1
Nna y a stack vss nmos_lvt l=20n nfin=1
Nnb stack b vss vss nmos_lvt l=20n nfin=1
Cstack stack vss {0.15f*wscale}
.ends delay_line_nand

* Each input drives the top of one stack and the bottom of the other, so that odd and even taps
* see the same delay through the tree.
.subckt delay_line_nand_even vdd vss a b y
Npa y a vdd vdd pmos_lvt l=20n nfin=1
Npb y b vdd vdd pmos_lvt l=20n nfin=1
Nna1 y a stack1 vss nmos_lvt l=20n nfin=1
Nnb1 stack1 b vss vss nmos_lvt l=20n nfin=1
Nnb2 y b stack2 vss nmos_lvt l=20n nfin=1
Nna2 stack2 a vss vss nmos_lvt l=20n nfin=1
Cstack1 stack1 vss {0.15f*wscale}
Cstack2 stack2 vss {0.15f*wscale}
.ends delay_line_nand_even

.subckt delay_line_nor_even vdd vss a b y
Npa1 stack1 a vdd vdd pmos_lvt l=20n nfin=1
Npb1 y b stack1 vdd pmos_lvt l=20n nfin=1
Npb2 stack2 b vdd vdd pmos_lvt l=20n nfin=1
Npa2 y a stack2 vdd pmos_lvt l=20n nfin=1
Nna y a vss vss nmos_lvt l=20n nfin=1
Nnb y b vss vss nmos_lvt l=20n nfin=1
Cstack1 stack1 vss {0.15f*wscale}
Cstack2 stack2 vss {0.15f*wscale}
.ends delay_line_nor_even

.subckt delay_line_nor vdd vss a b y
Npa stack a vdd vdd pmos_lvt l=20n nfin=1
Npb y b stack vdd pmos_lvt l=20n nfin=1
Nna y a vss vss nmos_lvt l=20n nfin=1
Nnb y b vss vss nmos_lvt l=20n nfin=1
Cstack stack vss {0.15f*wscale}
.ends delay_line_nor

* static latch, open while g is high; q follows d and qn is its complement
.subckt delay_line_latch vdd vss d g gb q qn
Npass_n d g q vss nmos_lvt l=20n nfin=2 $ 2 fins, so that a select settles within a tap's low time at 3 GHz (ss, doubled wires)
Npass_p d gb q vdd pmos_lvt l=20n nfin=2
Nout_p qn q vdd vdd pmos_lvt l=20n nfin=2 $ drives the tap gate and its wire
Nout_n qn q vss vss nmos_lvt l=20n nfin=2
Nhold_p1 up qn vdd vdd pmos_lvt l=20n nfin=1
Nhold_p2 q g up vdd pmos_lvt l=20n nfin=1
Nhold_n2 q gb down vss nmos_lvt l=20n nfin=1
Nhold_n1 down qn vss vss nmos_lvt l=20n nfin=1
Cup up vss {0.15f*wscale}
Cdown down vss {0.15f*wscale}
.ends delay_line_latch

* TSPC flop on the rising edge of ck, q the complement of d
.subckt delay_line_tspc vdd vss d ck q
Nf1 pull d vdd vdd pmos_lvt l=20n nfin=1
Nf2 first ck pull vdd pmos_lvt l=20n nfin=1
Nf3 first d vss vss nmos_lvt l=20n nfin=1
Nf4 second ck vdd vdd pmos_lvt l=20n nfin=1
Nf5 second first foot vss nmos_lvt l=20n nfin=1
Nf6 foot ck vss vss nmos_lvt l=20n nfin=1
Nf7 q second vdd vdd pmos_lvt l=20n nfin=1
Nf8 q ck tail vss nmos_lvt l=20n nfin=1
Nf9 tail second vss vss nmos_lvt l=20n nfin=1
Cpull pull vss {0.15f*wscale}
Cfirst first vss {0.15f*wscale}
Csecond second vss {0.15f*wscale}
Cfoot foot vss {0.15f*wscale}
Ctail tail vss {0.15f*wscale}
.ends delay_line_tspc

.subckt delay_line vdd vss in coarse3 coarse2 coarse1 coarse0 fine7 fine6 fine5 fine4 fine3 fine2 fine1
+ fine0 load start out

* input buffer and fifteen steps
Xstep0 vdd vss in t0 delay_line_buffer
Xstep1 vdd vss t0 t1 delay_line_buffer
Xstep2 vdd vss t1 t2 delay_line_buffer
Xstep3 vdd vss t2 t3 delay_line_buffer
Xstep4 vdd vss t3 t4 delay_line_buffer
Xstep5 vdd vss t4 t5 delay_line_buffer
Xstep6 vdd vss t5 t6 delay_line_buffer
Xstep7 vdd vss t6 t7 delay_line_buffer
Xstep8 vdd vss t7 t8 delay_line_buffer
Xstep9 vdd vss t8 t9 delay_line_buffer
Xstep10 vdd vss t9 t10 delay_line_buffer
Xstep11 vdd vss t10 t11 delay_line_buffer
Xstep12 vdd vss t11 t12 delay_line_buffer
Xstep13 vdd vss t12 t13 delay_line_buffer
Xstep14 vdd vss t13 t14 delay_line_buffer
Xstep15 vdd vss t14 t15 delay_line_buffer
Nend_p end t15 vdd vdd pmos_lvt l=20n nfin=1 $ loads the last tap like the others
Nend_n end t15 vss vss nmos_lvt l=20n nfin=1

* one-hot tap select and an or tree
Xpick0 vdd vss t0 select0 pick0 delay_line_nand
Xpick1 vdd vss t1 select1 pick1 delay_line_nand
Xpick2 vdd vss t2 select2 pick2 delay_line_nand
Xpick3 vdd vss t3 select3 pick3 delay_line_nand
Xpick4 vdd vss t4 select4 pick4 delay_line_nand
Xpick5 vdd vss t5 select5 pick5 delay_line_nand
Xpick6 vdd vss t6 select6 pick6 delay_line_nand
Xpick7 vdd vss t7 select7 pick7 delay_line_nand
Xpick8 vdd vss t8 select8 pick8 delay_line_nand
Xpick9 vdd vss t9 select9 pick9 delay_line_nand
Xpick10 vdd vss t10 select10 pick10 delay_line_nand
Xpick11 vdd vss t11 select11 pick11 delay_line_nand
Xpick12 vdd vss t12 select12 pick12 delay_line_nand
Xpick13 vdd vss t13 select13 pick13 delay_line_nand
Xpick14 vdd vss t14 select14 pick14 delay_line_nand
Xpick15 vdd vss t15 select15 pick15 delay_line_nand
Xpair0 vdd vss pick0 pick1 pair0 delay_line_nand_even
Xpair1 vdd vss pick2 pick3 pair1 delay_line_nand_even
Xpair2 vdd vss pick4 pick5 pair2 delay_line_nand_even
Xpair3 vdd vss pick6 pick7 pair3 delay_line_nand_even
Xpair4 vdd vss pick8 pick9 pair4 delay_line_nand_even
Xpair5 vdd vss pick10 pick11 pair5 delay_line_nand_even
Xpair6 vdd vss pick12 pick13 pair6 delay_line_nand_even
Xpair7 vdd vss pick14 pick15 pair7 delay_line_nand_even
Xquad0 vdd vss pair0 pair1 quad0 delay_line_nor_even
Xquad1 vdd vss pair2 pair3 quad1 delay_line_nor_even
Xquad2 vdd vss pair4 pair5 quad2 delay_line_nor_even
Xquad3 vdd vss pair6 pair7 quad3 delay_line_nor_even
Xoctet0 vdd vss quad0 quad1 octet0 delay_line_nand_even
Xoctet1 vdd vss quad2 quad3 octet1 delay_line_nand_even
Xpicked vdd vss octet0 octet1 picked delay_line_nor_even

* fine stage and output
Nfine_p fine picked vdd vdd pmos_lvt l=20n nfin=3 $ with the two-fin loads, gives a fine range of about 1.5 coarse steps
Nfine_n fine picked vss vss nmos_lvt l=20n nfin=3
Ndrive_p drive fine vdd vdd pmos_lvt l=20n nfin=6 $ fanout of about three and a half into the output and clock inverters
Ndrive_n drive fine vss vss nmos_lvt l=20n nfin=6
Nout_p out drive vdd vdd pmos_lvt l=20n nfin=20 $ 20 fF of wire at the trunk's near end and its first stage; 12 fins fell short of the rail at ss with the wire doubled
Nout_n out drive vss vss nmos_lvt l=20n nfin=20
Nclock_p clock picked vdd vdd pmos_lvt l=20n nfin=3 $ the line's own clock for three flops and the latch gate, in phase with out; taken from picked, 40 ps ahead of out at ss
Nclock_n clock picked vss vss nmos_lvt l=20n nfin=3

* thermometer loads on fine
Nswitch0_n fine fine_on0 load0 vss nmos_lvt l=20n nfin=1
Nswitch0_p fine fine_off0 load0 vdd pmos_lvt l=20n nfin=1
Nload0_n vss load0 vss vss nmos_lvt l=20n nfin=2 $ gate loads, so the fine step tracks the coarse step over the corners
Nload0_p vdd load0 vdd vdd pmos_lvt l=20n nfin=2
Nswitch1_n fine fine_on1 load1 vss nmos_lvt l=20n nfin=1
Nswitch1_p fine fine_off1 load1 vdd pmos_lvt l=20n nfin=1
Nload1_n vss load1 vss vss nmos_lvt l=20n nfin=2
Nload1_p vdd load1 vdd vdd pmos_lvt l=20n nfin=2
Nswitch2_n fine fine_on2 load2 vss nmos_lvt l=20n nfin=1
Nswitch2_p fine fine_off2 load2 vdd pmos_lvt l=20n nfin=1
Nload2_n vss load2 vss vss nmos_lvt l=20n nfin=2
Nload2_p vdd load2 vdd vdd pmos_lvt l=20n nfin=2
Nswitch3_n fine fine_on3 load3 vss nmos_lvt l=20n nfin=1
Nswitch3_p fine fine_off3 load3 vdd pmos_lvt l=20n nfin=1
Nload3_n vss load3 vss vss nmos_lvt l=20n nfin=2
Nload3_p vdd load3 vdd vdd pmos_lvt l=20n nfin=2
Nswitch4_n fine fine_on4 load4 vss nmos_lvt l=20n nfin=1
Nswitch4_p fine fine_off4 load4 vdd pmos_lvt l=20n nfin=1
Nload4_n vss load4 vss vss nmos_lvt l=20n nfin=2
Nload4_p vdd load4 vdd vdd pmos_lvt l=20n nfin=2
Nswitch5_n fine fine_on5 load5 vss nmos_lvt l=20n nfin=1
Nswitch5_p fine fine_off5 load5 vdd pmos_lvt l=20n nfin=1
Nload5_n vss load5 vss vss nmos_lvt l=20n nfin=2
Nload5_p vdd load5 vdd vdd pmos_lvt l=20n nfin=2
Nswitch6_n fine fine_on6 load6 vss nmos_lvt l=20n nfin=1
Nswitch6_p fine fine_off6 load6 vdd pmos_lvt l=20n nfin=1
Nload6_n vss load6 vss vss nmos_lvt l=20n nfin=2
Nload6_p vdd load6 vdd vdd pmos_lvt l=20n nfin=2
Nswitch7_n fine fine_on7 load7 vss nmos_lvt l=20n nfin=1
Nswitch7_p fine fine_off7 load7 vdd pmos_lvt l=20n nfin=1
Nload7_n vss load7 vss vss nmos_lvt l=20n nfin=2
Nload7_p vdd load7 vdd vdd pmos_lvt l=20n nfin=2

* load synchroniser on the line's clock; differ is low for one cycle after each toggle
Xsync1 vdd vss load clock sync1 delay_line_tspc
Xsync2 vdd vss sync1 clock sync2 delay_line_tspc
Xsync3 vdd vss sync2 clock sync3 delay_line_tspc
Xneither vdd vss sync2 sync3 neither delay_line_nor
Ndiffer_p1 differ_up neither vdd vdd pmos_lvt l=20n nfin=1
Ndiffer_p2 differ sync2 differ_up vdd pmos_lvt l=20n nfin=1
Ndiffer_p3 differ sync3 differ_up vdd pmos_lvt l=20n nfin=1
Ndiffer_n1 differ sync2 differ_down vss nmos_lvt l=20n nfin=1
Ndiffer_n2 differ_down sync3 vss vss nmos_lvt l=20n nfin=1
Ndiffer_n3 differ neither vss vss nmos_lvt l=20n nfin=1

* The code latches open while the clock is low in the cycle of apply, so the selects and loads move
* once the falling edge of the selected tap has passed the select tree, while the old and the new tap
* are both low. That low time ends a coarse step early at a carry down, when the new tap is the earlier
* one. At ss with every wire load doubled at 3 GHz, a clock from the output driver and the first sizes
* settled the selects up to 13 ps after the next rising edge reached the taps and stretched a period by
* up to 33 ps at each carry. With the clock from picked and the opening edge sized through open, gb, g
* and the latches, the new select settles 19 ps before it at a carry down (transistors, by hand).
Nopen_p1 open_up differ vdd vdd pmos_lvt l=20n nfin=8 $ series pair; its rise opens the latches
Nopen_p2 open clock open_up vdd pmos_lvt l=20n nfin=8
Nopen_n1 open differ vss vss nmos_lvt l=20n nfin=2
Nopen_n2 open clock vss vss nmos_lvt l=20n nfin=2

* start holds every latch open, so the selects and loads follow the code pins from power-up
Ngb_p1 gb_up start vdd vdd pmos_lvt l=20n nfin=4 $ series pair; closes the latches, whose inputs are settled then
Ngb_p2 gb open gb_up vdd pmos_lvt l=20n nfin=4
Ngb_n1 gb open vss vss nmos_lvt l=20n nfin=8 $ opening edge, into the 24-fin g driver
Ngb_n2 gb start vss vss nmos_lvt l=20n nfin=2 $ holds the latches open from power-up only
Ng_p g gb vdd vdd pmos_lvt l=20n nfin=12 $ 24 latches of 2-fin pass gates
Ng_n g gb vss vss nmos_lvt l=20n nfin=12

* coarse decoder ahead of the latches, so that a carry changes two selects and no others
Ninv0_p coarse0_b coarse0 vdd vdd pmos_lvt l=20n nfin=1
Ninv0_n coarse0_b coarse0 vss vss nmos_lvt l=20n nfin=1
Ninv1_p coarse1_b coarse1 vdd vdd pmos_lvt l=20n nfin=1
Ninv1_n coarse1_b coarse1 vss vss nmos_lvt l=20n nfin=1
Ninv2_p coarse2_b coarse2 vdd vdd pmos_lvt l=20n nfin=1
Ninv2_n coarse2_b coarse2 vss vss nmos_lvt l=20n nfin=1
Ninv3_p coarse3_b coarse3 vdd vdd pmos_lvt l=20n nfin=1
Ninv3_n coarse3_b coarse3 vss vss nmos_lvt l=20n nfin=1
Xlow0 vdd vss coarse1 coarse0 low0 delay_line_nor
Xlow1 vdd vss coarse1 coarse0_b low1 delay_line_nor
Xlow2 vdd vss coarse1_b coarse0 low2 delay_line_nor
Xlow3 vdd vss coarse1_b coarse0_b low3 delay_line_nor
Xhigh0 vdd vss coarse3 coarse2 high0 delay_line_nor
Xhigh1 vdd vss coarse3 coarse2_b high1 delay_line_nor
Xhigh2 vdd vss coarse3_b coarse2 high2 delay_line_nor
Xhigh3 vdd vss coarse3_b coarse2_b high3 delay_line_nor
Xdecode0 vdd vss low0 high0 decoded0 delay_line_nand
Xdecode1 vdd vss low1 high0 decoded1 delay_line_nand
Xdecode2 vdd vss low2 high0 decoded2 delay_line_nand
Xdecode3 vdd vss low3 high0 decoded3 delay_line_nand
Xdecode4 vdd vss low0 high1 decoded4 delay_line_nand
Xdecode5 vdd vss low1 high1 decoded5 delay_line_nand
Xdecode6 vdd vss low2 high1 decoded6 delay_line_nand
Xdecode7 vdd vss low3 high1 decoded7 delay_line_nand
Xdecode8 vdd vss low0 high2 decoded8 delay_line_nand
Xdecode9 vdd vss low1 high2 decoded9 delay_line_nand
Xdecode10 vdd vss low2 high2 decoded10 delay_line_nand
Xdecode11 vdd vss low3 high2 decoded11 delay_line_nand
Xdecode12 vdd vss low0 high3 decoded12 delay_line_nand
Xdecode13 vdd vss low1 high3 decoded13 delay_line_nand
Xdecode14 vdd vss low2 high3 decoded14 delay_line_nand
Xdecode15 vdd vss low3 high3 decoded15 delay_line_nand

* The code latches have no reset of their own. The logic holds start high from power-up until its
* reset is released, so that exactly one tap is selected before the line carries its first clock.
Xcoarse0 vdd vss decoded0 g gb held0 select0 delay_line_latch
Xcoarse1 vdd vss decoded1 g gb held1 select1 delay_line_latch
Xcoarse2 vdd vss decoded2 g gb held2 select2 delay_line_latch
Xcoarse3 vdd vss decoded3 g gb held3 select3 delay_line_latch
Xcoarse4 vdd vss decoded4 g gb held4 select4 delay_line_latch
Xcoarse5 vdd vss decoded5 g gb held5 select5 delay_line_latch
Xcoarse6 vdd vss decoded6 g gb held6 select6 delay_line_latch
Xcoarse7 vdd vss decoded7 g gb held7 select7 delay_line_latch
Xcoarse8 vdd vss decoded8 g gb held8 select8 delay_line_latch
Xcoarse9 vdd vss decoded9 g gb held9 select9 delay_line_latch
Xcoarse10 vdd vss decoded10 g gb held10 select10 delay_line_latch
Xcoarse11 vdd vss decoded11 g gb held11 select11 delay_line_latch
Xcoarse12 vdd vss decoded12 g gb held12 select12 delay_line_latch
Xcoarse13 vdd vss decoded13 g gb held13 select13 delay_line_latch
Xcoarse14 vdd vss decoded14 g gb held14 select14 delay_line_latch
Xcoarse15 vdd vss decoded15 g gb held15 select15 delay_line_latch
Xfine0 vdd vss fine0 g gb fine_on0 fine_off0 delay_line_latch
Xfine1 vdd vss fine1 g gb fine_on1 fine_off1 delay_line_latch
Xfine2 vdd vss fine2 g gb fine_on2 fine_off2 delay_line_latch
Xfine3 vdd vss fine3 g gb fine_on3 fine_off3 delay_line_latch
Xfine4 vdd vss fine4 g gb fine_on4 fine_off4 delay_line_latch
Xfine5 vdd vss fine5 g gb fine_on5 fine_off5 delay_line_latch
Xfine6 vdd vss fine6 g gb fine_on6 fine_off6 delay_line_latch
Xfine7 vdd vss fine7 g gb fine_on7 fine_off7 delay_line_latch

* local nets
Ct0 t0 vss {0.15f*wscale}
Ct1 t1 vss {0.15f*wscale}
Ct2 t2 vss {0.15f*wscale}
Ct3 t3 vss {0.15f*wscale}
Ct4 t4 vss {0.15f*wscale}
Ct5 t5 vss {0.15f*wscale}
Ct6 t6 vss {0.15f*wscale}
Ct7 t7 vss {0.15f*wscale}
Ct8 t8 vss {0.15f*wscale}
Ct9 t9 vss {0.15f*wscale}
Ct10 t10 vss {0.15f*wscale}
Ct11 t11 vss {0.15f*wscale}
Ct12 t12 vss {0.15f*wscale}
Ct13 t13 vss {0.15f*wscale}
Ct14 t14 vss {0.15f*wscale}
Ct15 t15 vss {0.15f*wscale}
Cend end vss {0.15f*wscale}
Cpick0 pick0 vss {0.15f*wscale}
Cpick1 pick1 vss {0.15f*wscale}
Cpick2 pick2 vss {0.15f*wscale}
Cpick3 pick3 vss {0.15f*wscale}
Cpick4 pick4 vss {0.15f*wscale}
Cpick5 pick5 vss {0.15f*wscale}
Cpick6 pick6 vss {0.15f*wscale}
Cpick7 pick7 vss {0.15f*wscale}
Cpick8 pick8 vss {0.15f*wscale}
Cpick9 pick9 vss {0.15f*wscale}
Cpick10 pick10 vss {0.15f*wscale}
Cpick11 pick11 vss {0.15f*wscale}
Cpick12 pick12 vss {0.15f*wscale}
Cpick13 pick13 vss {0.15f*wscale}
Cpick14 pick14 vss {0.15f*wscale}
Cpick15 pick15 vss {0.15f*wscale}
Cpair0 pair0 vss {0.15f*wscale}
Cpair1 pair1 vss {0.15f*wscale}
Cpair2 pair2 vss {0.15f*wscale}
Cpair3 pair3 vss {0.15f*wscale}
Cpair4 pair4 vss {0.15f*wscale}
Cpair5 pair5 vss {0.15f*wscale}
Cpair6 pair6 vss {0.15f*wscale}
Cpair7 pair7 vss {0.15f*wscale}
Cquad0 quad0 vss {0.15f*wscale}
Cquad1 quad1 vss {0.15f*wscale}
Cquad2 quad2 vss {0.15f*wscale}
Cquad3 quad3 vss {0.15f*wscale}
Coctet0 octet0 vss {0.15f*wscale}
Coctet1 octet1 vss {0.15f*wscale}
Cpicked picked vss {0.15f*wscale}
Cfine fine vss {0.15f*wscale}
Cdrive drive vss {0.15f*wscale}
Cclock clock vss {0.15f*wscale}
Cload0 load0 vss {0.15f*wscale}
Cload1 load1 vss {0.15f*wscale}
Cload2 load2 vss {0.15f*wscale}
Cload3 load3 vss {0.15f*wscale}
Cload4 load4 vss {0.15f*wscale}
Cload5 load5 vss {0.15f*wscale}
Cload6 load6 vss {0.15f*wscale}
Cload7 load7 vss {0.15f*wscale}
Csync1 sync1 vss {0.15f*wscale}
Csync2 sync2 vss {0.15f*wscale}
Csync3 sync3 vss {0.15f*wscale}
Cneither neither vss {0.15f*wscale}
Cdiffer_up differ_up vss {0.15f*wscale}
Cdiffer_down differ_down vss {0.15f*wscale}
Cdiffer differ vss {0.15f*wscale}
Copen_up open_up vss {0.15f*wscale}
Copen open vss {0.15f*wscale}
Cgb_up gb_up vss {0.15f*wscale}
Cgb gb vss {0.15f*wscale}
Cg g vss {0.15f*wscale}
Ccoarse0_b coarse0_b vss {0.15f*wscale}
Ccoarse1_b coarse1_b vss {0.15f*wscale}
Ccoarse2_b coarse2_b vss {0.15f*wscale}
Ccoarse3_b coarse3_b vss {0.15f*wscale}
Clow0 low0 vss {0.15f*wscale}
Clow1 low1 vss {0.15f*wscale}
Clow2 low2 vss {0.15f*wscale}
Clow3 low3 vss {0.15f*wscale}
Chigh0 high0 vss {0.15f*wscale}
Chigh1 high1 vss {0.15f*wscale}
Chigh2 high2 vss {0.15f*wscale}
Chigh3 high3 vss {0.15f*wscale}
Cdecoded0 decoded0 vss {0.15f*wscale}
Cdecoded1 decoded1 vss {0.15f*wscale}
Cdecoded2 decoded2 vss {0.15f*wscale}
Cdecoded3 decoded3 vss {0.15f*wscale}
Cdecoded4 decoded4 vss {0.15f*wscale}
Cdecoded5 decoded5 vss {0.15f*wscale}
Cdecoded6 decoded6 vss {0.15f*wscale}
Cdecoded7 decoded7 vss {0.15f*wscale}
Cdecoded8 decoded8 vss {0.15f*wscale}
Cdecoded9 decoded9 vss {0.15f*wscale}
Cdecoded10 decoded10 vss {0.15f*wscale}
Cdecoded11 decoded11 vss {0.15f*wscale}
Cdecoded12 decoded12 vss {0.15f*wscale}
Cdecoded13 decoded13 vss {0.15f*wscale}
Cdecoded14 decoded14 vss {0.15f*wscale}
Cdecoded15 decoded15 vss {0.15f*wscale}
Cheld0 held0 vss {0.15f*wscale}
Cheld1 held1 vss {0.15f*wscale}
Cheld2 held2 vss {0.15f*wscale}
Cheld3 held3 vss {0.15f*wscale}
Cheld4 held4 vss {0.15f*wscale}
Cheld5 held5 vss {0.15f*wscale}
Cheld6 held6 vss {0.15f*wscale}
Cheld7 held7 vss {0.15f*wscale}
Cheld8 held8 vss {0.15f*wscale}
Cheld9 held9 vss {0.15f*wscale}
Cheld10 held10 vss {0.15f*wscale}
Cheld11 held11 vss {0.15f*wscale}
Cheld12 held12 vss {0.15f*wscale}
Cheld13 held13 vss {0.15f*wscale}
Cheld14 held14 vss {0.15f*wscale}
Cheld15 held15 vss {0.15f*wscale}
Cselect0 select0 vss {0.15f*wscale}
Cselect1 select1 vss {0.15f*wscale}
Cselect2 select2 vss {0.15f*wscale}
Cselect3 select3 vss {0.15f*wscale}
Cselect4 select4 vss {0.15f*wscale}
Cselect5 select5 vss {0.15f*wscale}
Cselect6 select6 vss {0.15f*wscale}
Cselect7 select7 vss {0.15f*wscale}
Cselect8 select8 vss {0.15f*wscale}
Cselect9 select9 vss {0.15f*wscale}
Cselect10 select10 vss {0.15f*wscale}
Cselect11 select11 vss {0.15f*wscale}
Cselect12 select12 vss {0.15f*wscale}
Cselect13 select13 vss {0.15f*wscale}
Cselect14 select14 vss {0.15f*wscale}
Cselect15 select15 vss {0.15f*wscale}
Cfine_on0 fine_on0 vss {0.15f*wscale}
Cfine_on1 fine_on1 vss {0.15f*wscale}
Cfine_on2 fine_on2 vss {0.15f*wscale}
Cfine_on3 fine_on3 vss {0.15f*wscale}
Cfine_on4 fine_on4 vss {0.15f*wscale}
Cfine_on5 fine_on5 vss {0.15f*wscale}
Cfine_on6 fine_on6 vss {0.15f*wscale}
Cfine_on7 fine_on7 vss {0.15f*wscale}
Cfine_off0 fine_off0 vss {0.15f*wscale}
Cfine_off1 fine_off1 vss {0.15f*wscale}
Cfine_off2 fine_off2 vss {0.15f*wscale}
Cfine_off3 fine_off3 vss {0.15f*wscale}
Cfine_off4 fine_off4 vss {0.15f*wscale}
Cfine_off5 fine_off5 vss {0.15f*wscale}
Cfine_off6 fine_off6 vss {0.15f*wscale}
Cfine_off7 fine_off7 vss {0.15f*wscale}
.ends delay_line
