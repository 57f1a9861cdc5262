.subckt delay_line_nand vdd vss a b y
Npa y a vdd vdd pmos_lvt l=20n nfin=1
Npb y b vdd vdd pmos_lvt l=20n nfin=1
Nna y a stack vss nmos_lvt l=20n nfin=1
Nnb stack b vss vss nmos_lvt l=20n nfin=1
Cstack stack vss {0.15f*wscale}
.ends delay_line_nand

.subckt delay_line_nor vdd vss a b y
Npa stack a vdd vdd pmos_lvt l=20n nfin=1
Npb y b stack vdd pmos_lvt l=20n nfin=1
Nna y a vss vss nmos_lvt l=20n nfin=1
Nnb y b vss vss nmos_lvt l=20n nfin=1
Cstack stack vss {0.15f*wscale}
.ends delay_line_nor

* static latch, open while g is high; q follows d and qn is its complement
.subckt delay_line_latch vdd vss d g gb q qn
Npass_n d g q vss nmos_lvt l=20n nfin=2 $ 2 fins, so that a select settles within the low phase of in at 3 GHz (ss, doubled wires)
Npass_p d gb q vdd pmos_lvt l=20n nfin=2
Nout_p qn q vdd vdd pmos_lvt l=20n nfin=2 $ drives an entry gate or a fine switch and its wire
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

* chain and entry gate: far drives the supply end of the pmos stack, near the device beside y
.subckt delay_line_link vdd vss far near y
Nfar_p stack far vdd vdd pmos_lvt l=20n nfin=3 $ two of these set the coarse step
Nnear_p y near stack vdd pmos_lvt l=20n nfin=3
Nfar_n y far vss vss nmos_lvt l=20n nfin=2
Nnear_n y near vss vss nmos_lvt l=20n nfin=2
Cstack stack vss {0.15f*wscale}
.ends delay_line_link

.subckt delay_line vdd vss in coarse3 coarse2 coarse1 coarse0 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 load start out

* input stage onto the broadcast net, inverted
Nin_p broadcast in vdd vdd pmos_lvt l=20n nfin=6 $ sixteen entry gates and the clock buffer on a net across the line
Nin_n broadcast in vss vss nmos_lvt l=20n nfin=5

* Entry gates: only the selected stage lets the clock into the chain, and every entry output is low
* while in is low whatever the selects, so the selects and loads change only in that phase.
Xentry0 vdd vss select0 broadcast entry0 delay_line_link
Xentry1 vdd vss select1 broadcast entry1 delay_line_link
Xentry2 vdd vss select2 broadcast entry2 delay_line_link
Xentry3 vdd vss select3 broadcast entry3 delay_line_link
Xentry4 vdd vss select4 broadcast entry4 delay_line_link
Xentry5 vdd vss select5 broadcast entry5 delay_line_link
Xentry6 vdd vss select6 broadcast entry6 delay_line_link
Xentry7 vdd vss select7 broadcast entry7 delay_line_link
Xentry8 vdd vss select8 broadcast entry8 delay_line_link
Xentry9 vdd vss select9 broadcast entry9 delay_line_link
Xentry10 vdd vss select10 broadcast entry10 delay_line_link
Xentry11 vdd vss select11 broadcast entry11 delay_line_link
Xentry12 vdd vss select12 broadcast entry12 delay_line_link
Xentry13 vdd vss select13 broadcast entry13 delay_line_link
Xentry14 vdd vss select14 broadcast entry14 delay_line_link
Xentry15 vdd vss select15 broadcast entry15 delay_line_link

* Chain towards out. pass gates take the entry on the supply side of the stack, back gates have that
* input tied low, so that both edges see one stacked pull-up and one single pull-down in every stage.
Xpass15 vdd vss entry15 vss pass15 delay_line_link
Xback15 vdd vss vss pass15 back15 delay_line_link
Xpass14 vdd vss entry14 back15 pass14 delay_line_link
Xback14 vdd vss vss pass14 back14 delay_line_link
Xpass13 vdd vss entry13 back14 pass13 delay_line_link
Xback13 vdd vss vss pass13 back13 delay_line_link
Xpass12 vdd vss entry12 back13 pass12 delay_line_link
Xback12 vdd vss vss pass12 back12 delay_line_link
Xpass11 vdd vss entry11 back12 pass11 delay_line_link
Xback11 vdd vss vss pass11 back11 delay_line_link
Xpass10 vdd vss entry10 back11 pass10 delay_line_link
Xback10 vdd vss vss pass10 back10 delay_line_link
Xpass9 vdd vss entry9 back10 pass9 delay_line_link
Xback9 vdd vss vss pass9 back9 delay_line_link
Xpass8 vdd vss entry8 back9 pass8 delay_line_link
Xback8 vdd vss vss pass8 back8 delay_line_link
Xpass7 vdd vss entry7 back8 pass7 delay_line_link
Xback7 vdd vss vss pass7 back7 delay_line_link
Xpass6 vdd vss entry6 back7 pass6 delay_line_link
Xback6 vdd vss vss pass6 back6 delay_line_link
Xpass5 vdd vss entry5 back6 pass5 delay_line_link
Xback5 vdd vss vss pass5 back5 delay_line_link
Xpass4 vdd vss entry4 back5 pass4 delay_line_link
Xback4 vdd vss vss pass4 back4 delay_line_link
Xpass3 vdd vss entry3 back4 pass3 delay_line_link
Xback3 vdd vss vss pass3 back3 delay_line_link
Xpass2 vdd vss entry2 back3 pass2 delay_line_link
Xback2 vdd vss vss pass2 back2 delay_line_link
Xpass1 vdd vss entry1 back2 pass1 delay_line_link
Xback1 vdd vss vss pass1 back1 delay_line_link
Xpass0 vdd vss entry0 back1 pass0 delay_line_link

* fine, drive and output stages
Nfine_p fine pass0 vdd vdd pmos_lvt l=20n nfin=9 $ with the loads below, sets the fine range to about 1.47 coarse steps
Nfine_n fine pass0 vss vss nmos_lvt l=20n nfin=8
Ndrive_p drive fine vdd vdd pmos_lvt l=20n nfin=10
Ndrive_n drive fine vss vss nmos_lvt l=20n nfin=8
Nout_p out drive vdd vdd pmos_lvt l=20n nfin=38 $ 20 fF of wire and up to 27 fins of trunk input at full swing with the wire doubled at ss
Nout_n out drive vss vss nmos_lvt l=20n nfin=32
Nclock_p clock broadcast vdd vdd pmos_lvt l=20n nfin=3 $ the line's own clock, in phase with in, for three flops and the latch gate
Nclock_n clock broadcast vss vss nmos_lvt l=20n nfin=2

* thermometer loads on fine
Nswitch0_n fine fine_on0 load0 vss nmos_lvt l=20n nfin=2
Nswitch0_p fine fine_off0 load0 vdd pmos_lvt l=20n nfin=2
Nload0_n vss load0 vss vss nmos_lvt l=20n nfin=3 $ 3-fin gate loads behind 2-fin switches: the switches hide part of each load, which holds the fine range at 1.41 to 1.48 coarse steps from ss to ff and with doubled wires
Nload0_p vdd load0 vdd vdd pmos_lvt l=20n nfin=3
Nswitch1_n fine fine_on1 load1 vss nmos_lvt l=20n nfin=2
Nswitch1_p fine fine_off1 load1 vdd pmos_lvt l=20n nfin=2
Nload1_n vss load1 vss vss nmos_lvt l=20n nfin=3
Nload1_p vdd load1 vdd vdd pmos_lvt l=20n nfin=3
Nswitch2_n fine fine_on2 load2 vss nmos_lvt l=20n nfin=2
Nswitch2_p fine fine_off2 load2 vdd pmos_lvt l=20n nfin=2
Nload2_n vss load2 vss vss nmos_lvt l=20n nfin=3
Nload2_p vdd load2 vdd vdd pmos_lvt l=20n nfin=3
Nswitch3_n fine fine_on3 load3 vss nmos_lvt l=20n nfin=2
Nswitch3_p fine fine_off3 load3 vdd pmos_lvt l=20n nfin=2
Nload3_n vss load3 vss vss nmos_lvt l=20n nfin=3
Nload3_p vdd load3 vdd vdd pmos_lvt l=20n nfin=3
Nswitch4_n fine fine_on4 load4 vss nmos_lvt l=20n nfin=2
Nswitch4_p fine fine_off4 load4 vdd pmos_lvt l=20n nfin=2
Nload4_n vss load4 vss vss nmos_lvt l=20n nfin=3
Nload4_p vdd load4 vdd vdd pmos_lvt l=20n nfin=3
Nswitch5_n fine fine_on5 load5 vss nmos_lvt l=20n nfin=2
Nswitch5_p fine fine_off5 load5 vdd pmos_lvt l=20n nfin=2
Nload5_n vss load5 vss vss nmos_lvt l=20n nfin=3
Nload5_p vdd load5 vdd vdd pmos_lvt l=20n nfin=3
Nswitch6_n fine fine_on6 load6 vss nmos_lvt l=20n nfin=2
Nswitch6_p fine fine_off6 load6 vdd pmos_lvt l=20n nfin=2
Nload6_n vss load6 vss vss nmos_lvt l=20n nfin=3
Nload6_p vdd load6 vdd vdd pmos_lvt l=20n nfin=3
Nswitch7_n fine fine_on7 load7 vss nmos_lvt l=20n nfin=2
Nswitch7_p fine fine_off7 load7 vdd pmos_lvt l=20n nfin=2
Nload7_n vss load7 vss vss nmos_lvt l=20n nfin=3
Nload7_p vdd load7 vdd vdd pmos_lvt l=20n nfin=3
Nswitch8_n fine fine_on8 load8 vss nmos_lvt l=20n nfin=2
Nswitch8_p fine fine_off8 load8 vdd pmos_lvt l=20n nfin=2
Nload8_n vss load8 vss vss nmos_lvt l=20n nfin=3
Nload8_p vdd load8 vdd vdd pmos_lvt l=20n nfin=3
Nswitch9_n fine fine_on9 load9 vss nmos_lvt l=20n nfin=2
Nswitch9_p fine fine_off9 load9 vdd pmos_lvt l=20n nfin=2
Nload9_n vss load9 vss vss nmos_lvt l=20n nfin=3
Nload9_p vdd load9 vdd vdd pmos_lvt l=20n nfin=3
Nswitch10_n fine fine_on10 load10 vss nmos_lvt l=20n nfin=2
Nswitch10_p fine fine_off10 load10 vdd pmos_lvt l=20n nfin=2
Nload10_n vss load10 vss vss nmos_lvt l=20n nfin=3
Nload10_p vdd load10 vdd vdd pmos_lvt l=20n nfin=3
Nswitch11_n fine fine_on11 load11 vss nmos_lvt l=20n nfin=2
Nswitch11_p fine fine_off11 load11 vdd pmos_lvt l=20n nfin=2
Nload11_n vss load11 vss vss nmos_lvt l=20n nfin=3
Nload11_p vdd load11 vdd vdd pmos_lvt l=20n nfin=3
Nswitch12_n fine fine_on12 load12 vss nmos_lvt l=20n nfin=2
Nswitch12_p fine fine_off12 load12 vdd pmos_lvt l=20n nfin=2
Nload12_n vss load12 vss vss nmos_lvt l=20n nfin=3
Nload12_p vdd load12 vdd vdd pmos_lvt l=20n nfin=3
Nswitch13_n fine fine_on13 load13 vss nmos_lvt l=20n nfin=2
Nswitch13_p fine fine_off13 load13 vdd pmos_lvt l=20n nfin=2
Nload13_n vss load13 vss vss nmos_lvt l=20n nfin=3
Nload13_p vdd load13 vdd vdd pmos_lvt l=20n nfin=3
Nswitch14_n fine fine_on14 load14 vss nmos_lvt l=20n nfin=2
Nswitch14_p fine fine_off14 load14 vdd pmos_lvt l=20n nfin=2
Nload14_n vss load14 vss vss nmos_lvt l=20n nfin=3
Nload14_p vdd load14 vdd vdd pmos_lvt l=20n nfin=3
Nswitch15_n fine fine_on15 load15 vss nmos_lvt l=20n nfin=2
Nswitch15_p fine fine_off15 load15 vdd pmos_lvt l=20n nfin=2
Nload15_n vss load15 vss vss nmos_lvt l=20n nfin=3
Nload15_p vdd load15 vdd vdd pmos_lvt l=20n nfin=3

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

* The code latches open while the clock is low in the cycle after a toggle. The clock falls after
* broadcast has risen, so every entry gate is already held low when a select moves, and the selects
* settle before the next rise of in. A clock edge already in the chain runs out unchanged.
Nopen_p1 open_up differ vdd vdd pmos_lvt l=20n nfin=4 $ series pair; its rise opens the latches
Nopen_p2 open clock open_up vdd pmos_lvt l=20n nfin=4
Nopen_n1 open differ vss vss nmos_lvt l=20n nfin=2
Nopen_n2 open clock vss vss nmos_lvt l=20n nfin=2

* start holds every latch open, so the selects and loads follow the code pins from power-up
Ngb_p1 gb_up start vdd vdd pmos_lvt l=20n nfin=4 $ series pair; closes the latches, whose inputs are settled then
Ngb_p2 gb open gb_up vdd pmos_lvt l=20n nfin=4
Ngb_n1 gb open vss vss nmos_lvt l=20n nfin=4
Ngb_n2 gb start vss vss nmos_lvt l=20n nfin=2 $ holds the latches open from power-up only
Ng_p g gb vdd vdd pmos_lvt l=20n nfin=12 $ 32 latches of 2-fin pass gates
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
Xlow0 vdd vss coarse1_b coarse0_b low0 delay_line_nand
Xlow1 vdd vss coarse1_b coarse0 low1 delay_line_nand
Xlow2 vdd vss coarse1 coarse0_b low2 delay_line_nand
Xlow3 vdd vss coarse1 coarse0 low3 delay_line_nand
Xhigh0 vdd vss coarse3_b coarse2_b high0 delay_line_nand
Xhigh1 vdd vss coarse3_b coarse2 high1 delay_line_nand
Xhigh2 vdd vss coarse3 coarse2_b high2 delay_line_nand
Xhigh3 vdd vss coarse3 coarse2 high3 delay_line_nand
Xdecode0 vdd vss low0 high0 decoded0 delay_line_nor
Xdecode1 vdd vss low1 high0 decoded1 delay_line_nor
Xdecode2 vdd vss low2 high0 decoded2 delay_line_nor
Xdecode3 vdd vss low3 high0 decoded3 delay_line_nor
Xdecode4 vdd vss low0 high1 decoded4 delay_line_nor
Xdecode5 vdd vss low1 high1 decoded5 delay_line_nor
Xdecode6 vdd vss low2 high1 decoded6 delay_line_nor
Xdecode7 vdd vss low3 high1 decoded7 delay_line_nor
Xdecode8 vdd vss low0 high2 decoded8 delay_line_nor
Xdecode9 vdd vss low1 high2 decoded9 delay_line_nor
Xdecode10 vdd vss low2 high2 decoded10 delay_line_nor
Xdecode11 vdd vss low3 high2 decoded11 delay_line_nor
Xdecode12 vdd vss low0 high3 decoded12 delay_line_nor
Xdecode13 vdd vss low1 high3 decoded13 delay_line_nor
Xdecode14 vdd vss low2 high3 decoded14 delay_line_nor
Xdecode15 vdd vss low3 high3 decoded15 delay_line_nor

* The code latches have no reset of their own. The logic holds start high from power-up until its
* reset is released, so that exactly one stage is selected before the line carries its first clock.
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
Xfine8 vdd vss fine8 g gb fine_on8 fine_off8 delay_line_latch
Xfine9 vdd vss fine9 g gb fine_on9 fine_off9 delay_line_latch
Xfine10 vdd vss fine10 g gb fine_on10 fine_off10 delay_line_latch
Xfine11 vdd vss fine11 g gb fine_on11 fine_off11 delay_line_latch
Xfine12 vdd vss fine12 g gb fine_on12 fine_off12 delay_line_latch
Xfine13 vdd vss fine13 g gb fine_on13 fine_off13 delay_line_latch
Xfine14 vdd vss fine14 g gb fine_on14 fine_off14 delay_line_latch
Xfine15 vdd vss fine15 g gb fine_on15 fine_off15 delay_line_latch

* local nets; broadcast and g run the length of the line
Cbroadcast broadcast vss {2.4f*wscale}
Centry0 entry0 vss {0.15f*wscale}
Cpass0 pass0 vss {0.15f*wscale}
Centry1 entry1 vss {0.15f*wscale}
Cpass1 pass1 vss {0.15f*wscale}
Cback1 back1 vss {0.15f*wscale}
Centry2 entry2 vss {0.15f*wscale}
Cpass2 pass2 vss {0.15f*wscale}
Cback2 back2 vss {0.15f*wscale}
Centry3 entry3 vss {0.15f*wscale}
Cpass3 pass3 vss {0.15f*wscale}
Cback3 back3 vss {0.15f*wscale}
Centry4 entry4 vss {0.15f*wscale}
Cpass4 pass4 vss {0.15f*wscale}
Cback4 back4 vss {0.15f*wscale}
Centry5 entry5 vss {0.15f*wscale}
Cpass5 pass5 vss {0.15f*wscale}
Cback5 back5 vss {0.15f*wscale}
Centry6 entry6 vss {0.15f*wscale}
Cpass6 pass6 vss {0.15f*wscale}
Cback6 back6 vss {0.15f*wscale}
Centry7 entry7 vss {0.15f*wscale}
Cpass7 pass7 vss {0.15f*wscale}
Cback7 back7 vss {0.15f*wscale}
Centry8 entry8 vss {0.15f*wscale}
Cpass8 pass8 vss {0.15f*wscale}
Cback8 back8 vss {0.15f*wscale}
Centry9 entry9 vss {0.15f*wscale}
Cpass9 pass9 vss {0.15f*wscale}
Cback9 back9 vss {0.15f*wscale}
Centry10 entry10 vss {0.15f*wscale}
Cpass10 pass10 vss {0.15f*wscale}
Cback10 back10 vss {0.15f*wscale}
Centry11 entry11 vss {0.15f*wscale}
Cpass11 pass11 vss {0.15f*wscale}
Cback11 back11 vss {0.15f*wscale}
Centry12 entry12 vss {0.15f*wscale}
Cpass12 pass12 vss {0.15f*wscale}
Cback12 back12 vss {0.15f*wscale}
Centry13 entry13 vss {0.15f*wscale}
Cpass13 pass13 vss {0.15f*wscale}
Cback13 back13 vss {0.15f*wscale}
Centry14 entry14 vss {0.15f*wscale}
Cpass14 pass14 vss {0.15f*wscale}
Cback14 back14 vss {0.15f*wscale}
Centry15 entry15 vss {0.15f*wscale}
Cpass15 pass15 vss {0.15f*wscale}
Cback15 back15 vss {0.15f*wscale}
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
Cload8 load8 vss {0.15f*wscale}
Cload9 load9 vss {0.15f*wscale}
Cload10 load10 vss {0.15f*wscale}
Cload11 load11 vss {0.15f*wscale}
Cload12 load12 vss {0.15f*wscale}
Cload13 load13 vss {0.15f*wscale}
Cload14 load14 vss {0.15f*wscale}
Cload15 load15 vss {0.15f*wscale}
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
Cg g vss {2.4f*wscale}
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
Cfine_on8 fine_on8 vss {0.15f*wscale}
Cfine_on9 fine_on9 vss {0.15f*wscale}
Cfine_on10 fine_on10 vss {0.15f*wscale}
Cfine_on11 fine_on11 vss {0.15f*wscale}
Cfine_on12 fine_on12 vss {0.15f*wscale}
Cfine_on13 fine_on13 vss {0.15f*wscale}
Cfine_on14 fine_on14 vss {0.15f*wscale}
Cfine_on15 fine_on15 vss {0.15f*wscale}
Cfine_off0 fine_off0 vss {0.15f*wscale}
Cfine_off1 fine_off1 vss {0.15f*wscale}
Cfine_off2 fine_off2 vss {0.15f*wscale}
Cfine_off3 fine_off3 vss {0.15f*wscale}
Cfine_off4 fine_off4 vss {0.15f*wscale}
Cfine_off5 fine_off5 vss {0.15f*wscale}
Cfine_off6 fine_off6 vss {0.15f*wscale}
Cfine_off7 fine_off7 vss {0.15f*wscale}
Cfine_off8 fine_off8 vss {0.15f*wscale}
Cfine_off9 fine_off9 vss {0.15f*wscale}
Cfine_off10 fine_off10 vss {0.15f*wscale}
Cfine_off11 fine_off11 vss {0.15f*wscale}
Cfine_off12 fine_off12 vss {0.15f*wscale}
Cfine_off13 fine_off13 vss {0.15f*wscale}
Cfine_off14 fine_off14 vss {0.15f*wscale}
Cfine_off15 fine_off15 vss {0.15f*wscale}
.ends delay_line
