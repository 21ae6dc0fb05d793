.subckt retime de do ck ckb me meb mo mob pe peb po pob vdd vss

* de and do are both taken on the rising edge of ck, because the serializer moves them together.
* each pair arrives as (d2k on de, d2k+1 on do), mo sends the do bit in the ck low half that follows
* and me the de bit in the ck high half after that, so the pad sends d2k+1 ahead of d2k.

* keeper clocks
* the keepers take copies made from ck and ckb each, because clkbuf parks both low and a keeper
* clocked by them directly would leave the low node of every latch floating
xknp kn ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ seven latches of keeper gates, about 8 fF
xknn kn ck vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ seven latches of keeper gates, about 8 fF
xkpp kp ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ seven latches of keeper gates, about 8 fF
xkpn kp ckb vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ seven latches of keeper gates, about 8 fF

* input complements
xiep deb de vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ drives the master b stack in time
xien deb de vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the master b stack in time
xiop dob do vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ drives the master b stack in time
xion dob do vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the master b stack in time

* even flop, master open while ck low
xemap1 em_ap de vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sampling stack, settles within the setup budget
xemap2 emb ck em_ap vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sampling stack, settles within the setup budget
xeman2 emb ckb em_an vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sampling stack, settles within the setup budget
xeman1 em_an de vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sampling stack, settles within the setup budget
xembp1 em_bp deb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sampling stack, settles within the setup budget
xembp2 em ck em_bp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sampling stack, settles within the setup budget
xembn2 em ckb em_bn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sampling stack, settles within the setup budget
xembn1 em_bn deb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sampling stack, settles within the setup budget
xemcp1 em_cp em vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xemcp2 emb kn em_cp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xemcn2 emb kp em_cn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xemcn1 em_cn em vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xemdp1 em_dp emb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xemdp2 em kn em_dp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xemdn2 em kp em_dn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xemdn1 em_dn emb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open

* even flop, slave open while ck high
xesap1 es_ap em vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ inner slave, half a period to settle
xesap2 esb ckb es_ap vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ inner slave, half a period to settle
xesan2 esb ck es_an vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inner slave, half a period to settle
xesan1 es_an em vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inner slave, half a period to settle
xesbp1 es_bp emb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ inner slave, half a period to settle
xesbp2 es ckb es_bp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ inner slave, half a period to settle
xesbn2 es ck es_bn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inner slave, half a period to settle
xesbn1 es_bn emb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inner slave, half a period to settle
xescp1 es_cp es vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xescp2 esb kp es_cp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xescn2 esb kn es_cn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xescn1 es_cn es vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xesdp1 es_dp esb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xesdp2 es kp es_dp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xesdn2 es kn es_dn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xesdn1 es_dn esb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open

* even launch, open while ck low
xelap1 el_ap esd vdd vdd sky130_fd_pr__pfet_01v8 w=16.5 l=0.15 ad=4.785 as=4.785 pd=33.58 ps=33.58 $ launch stack, drives the output inverter and keeps pace with the n side
xelap2 elb ck el_ap vdd sky130_fd_pr__pfet_01v8 w=16.5 l=0.15 ad=4.785 as=4.785 pd=33.58 ps=33.58 $ launch stack, drives the output inverter and keeps pace with the n side
xelan2 elb ckb el_an vss sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ launch stack, lvt cuts the ss clock to output more than the ff one
xelan1 el_an esd vss vss sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ launch stack, lvt cuts the ss clock to output more than the ff one
xelbp1 el_bp esbd vdd vdd sky130_fd_pr__pfet_01v8 w=16.5 l=0.15 ad=4.785 as=4.785 pd=33.58 ps=33.58 $ launch stack, drives the output inverter and keeps pace with the n side
xelbp2 el ck el_bp vdd sky130_fd_pr__pfet_01v8 w=16.5 l=0.15 ad=4.785 as=4.785 pd=33.58 ps=33.58 $ launch stack, drives the output inverter and keeps pace with the n side
xelbn2 el ckb el_bn vss sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ launch stack, lvt cuts the ss clock to output more than the ff one
xelbn1 el_bn esbd vss vss sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ launch stack, lvt cuts the ss clock to output more than the ff one
xelcp1 el_cp el vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xelcp2 elb kn el_cp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xelcn2 elb kp el_cn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xelcn1 el_cn el vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xeldp1 el_dp elb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xeldp2 el kn el_dp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xeldn2 el kp el_dn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xeldn1 el_dn elb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open

* odd flop, master open while ck low
xomap1 om_ap do vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sampling stack, settles within the setup budget
xomap2 omb ck om_ap vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sampling stack, settles within the setup budget
xoman2 omb ckb om_an vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sampling stack, settles within the setup budget
xoman1 om_an do vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sampling stack, settles within the setup budget
xombp1 om_bp dob vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sampling stack, settles within the setup budget
xombp2 om ck om_bp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sampling stack, settles within the setup budget
xombn2 om ckb om_bn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sampling stack, settles within the setup budget
xombn1 om_bn dob vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sampling stack, settles within the setup budget
xomcp1 om_cp om vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xomcp2 omb kn om_cp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xomcn2 omb kp om_cn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xomcn1 om_cn om vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xomdp1 om_dp omb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xomdp2 om kn om_dp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xomdn2 om kp om_dn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xomdn1 om_dn omb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open

* odd flop, slave open while ck high
xosap1 os_ap omd vdd vdd sky130_fd_pr__pfet_01v8 w=16.5 l=0.15 ad=4.785 as=4.785 pd=33.58 ps=33.58 $ launch stack, drives the output inverter and keeps pace with the n side
xosap2 osb ckb os_ap vdd sky130_fd_pr__pfet_01v8 w=16.5 l=0.15 ad=4.785 as=4.785 pd=33.58 ps=33.58 $ launch stack, drives the output inverter and keeps pace with the n side
xosan2 osb ck os_an vss sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ launch stack, lvt cuts the ss clock to output more than the ff one
xosan1 os_an omd vss vss sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ launch stack, lvt cuts the ss clock to output more than the ff one
xosbp1 os_bp ombd vdd vdd sky130_fd_pr__pfet_01v8 w=16.5 l=0.15 ad=4.785 as=4.785 pd=33.58 ps=33.58 $ launch stack, drives the output inverter and keeps pace with the n side
xosbp2 os ckb os_bp vdd sky130_fd_pr__pfet_01v8 w=16.5 l=0.15 ad=4.785 as=4.785 pd=33.58 ps=33.58 $ launch stack, drives the output inverter and keeps pace with the n side
xosbn2 os ck os_bn vss sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ launch stack, lvt cuts the ss clock to output more than the ff one
xosbn1 os_bn ombd vss vss sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ launch stack, lvt cuts the ss clock to output more than the ff one
xoscp1 os_cp os vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xoscp2 osb kp os_cp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xoscn2 osb kn os_cn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xoscn1 os_cn os vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xosdp1 os_dp osb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xosdp2 os kp os_dp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xosdn2 os kn os_dn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xosdn1 os_dn osb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open

* po latch, open while ck high
xpoap1 po_ap me vdd vdd sky130_fd_pr__pfet_01v8 w=16.5 l=0.15 ad=4.785 as=4.785 pd=33.58 ps=33.58 $ launch stack, drives the output inverter and keeps pace with the n side
xpoap2 poqb ckb po_ap vdd sky130_fd_pr__pfet_01v8 w=16.5 l=0.15 ad=4.785 as=4.785 pd=33.58 ps=33.58 $ launch stack, drives the output inverter and keeps pace with the n side
xpoan2 poqb ck po_an vss sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ launch stack, lvt cuts the ss clock to output more than the ff one
xpoan1 po_an me vss vss sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ launch stack, lvt cuts the ss clock to output more than the ff one
xpobp1 po_bp meb vdd vdd sky130_fd_pr__pfet_01v8 w=16.5 l=0.15 ad=4.785 as=4.785 pd=33.58 ps=33.58 $ launch stack, drives the output inverter and keeps pace with the n side
xpobp2 poq ckb po_bp vdd sky130_fd_pr__pfet_01v8 w=16.5 l=0.15 ad=4.785 as=4.785 pd=33.58 ps=33.58 $ launch stack, drives the output inverter and keeps pace with the n side
xpobn2 poq ck po_bn vss sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ launch stack, lvt cuts the ss clock to output more than the ff one
xpobn1 po_bn meb vss vss sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ launch stack, lvt cuts the ss clock to output more than the ff one
xpocp1 po_cp poq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xpocp2 poqb kp po_cp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xpocn2 poqb kn po_cn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xpocn1 po_cn poq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xpodp1 po_dp poqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xpodp2 poq kp po_dp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xpodn2 poq kn po_dn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xpodn1 po_dn poqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open

* pe latch, open while ck low
xpeap1 pe_ap mo vdd vdd sky130_fd_pr__pfet_01v8 w=16.5 l=0.15 ad=4.785 as=4.785 pd=33.58 ps=33.58 $ launch stack, drives the output inverter and keeps pace with the n side
xpeap2 peqb ck pe_ap vdd sky130_fd_pr__pfet_01v8 w=16.5 l=0.15 ad=4.785 as=4.785 pd=33.58 ps=33.58 $ launch stack, drives the output inverter and keeps pace with the n side
xpean2 peqb ckb pe_an vss sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ launch stack, lvt cuts the ss clock to output more than the ff one
xpean1 pe_an mo vss vss sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ launch stack, lvt cuts the ss clock to output more than the ff one
xpebp1 pe_bp mob vdd vdd sky130_fd_pr__pfet_01v8 w=16.5 l=0.15 ad=4.785 as=4.785 pd=33.58 ps=33.58 $ launch stack, drives the output inverter and keeps pace with the n side
xpebp2 peq ck pe_bp vdd sky130_fd_pr__pfet_01v8 w=16.5 l=0.15 ad=4.785 as=4.785 pd=33.58 ps=33.58 $ launch stack, drives the output inverter and keeps pace with the n side
xpebn2 peq ckb pe_bn vss sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ launch stack, lvt cuts the ss clock to output more than the ff one
xpebn1 pe_bn mob vss vss sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ launch stack, lvt cuts the ss clock to output more than the ff one
xpecp1 pe_cp peq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xpecp2 peqb kn pe_cp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xpecn2 peqb kp pe_cn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xpecn1 pe_cn peq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xpedp1 pe_dp peqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xpedp2 peq kn pe_dp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xpedn2 peq kp pe_dn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open
xpedn1 pe_dn peqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum, off while open

* output drivers
xdmep me elb vdd vdd sky130_fd_pr__pfet_01v8 w=23.8 l=0.15 ad=6.902 as=6.902 pd=48.18 ps=48.18 $ predrv and post latch gates, about 90 um
xdmen me elb vss vss sky130_fd_pr__nfet_01v8_lvt w=11.2 l=0.15 ad=3.248 as=3.248 pd=23 ps=23 $ predrv and post latch gates, strong n lifts the predrv crossing, lvt starts the predrv rise sooner at ss
xdmebp meb el vdd vdd sky130_fd_pr__pfet_01v8 w=23.8 l=0.15 ad=6.902 as=6.902 pd=48.18 ps=48.18 $ predrv and post latch gates, about 90 um
xdmebn meb el vss vss sky130_fd_pr__nfet_01v8_lvt w=11.2 l=0.15 ad=3.248 as=3.248 pd=23 ps=23 $ predrv and post latch gates, strong n lifts the predrv crossing, lvt starts the predrv rise sooner at ss
xdmop mo osb vdd vdd sky130_fd_pr__pfet_01v8 w=23.8 l=0.15 ad=6.902 as=6.902 pd=48.18 ps=48.18 $ predrv and post latch gates, about 90 um
xdmon mo osb vss vss sky130_fd_pr__nfet_01v8_lvt w=11.2 l=0.15 ad=3.248 as=3.248 pd=23 ps=23 $ predrv and post latch gates, strong n lifts the predrv crossing, lvt starts the predrv rise sooner at ss
xdmobp mob os vdd vdd sky130_fd_pr__pfet_01v8 w=23.8 l=0.15 ad=6.902 as=6.902 pd=48.18 ps=48.18 $ predrv and post latch gates, about 90 um
xdmobn mob os vss vss sky130_fd_pr__nfet_01v8_lvt w=11.2 l=0.15 ad=3.248 as=3.248 pd=23 ps=23 $ predrv and post latch gates, strong n lifts the predrv crossing, lvt starts the predrv rise sooner at ss
xdpep pe peqb vdd vdd sky130_fd_pr__pfet_01v8 w=23.8 l=0.15 ad=6.902 as=6.902 pd=48.18 ps=48.18 $ predrv and post latch gates, about 90 um
xdpen pe peqb vss vss sky130_fd_pr__nfet_01v8_lvt w=11.2 l=0.15 ad=3.248 as=3.248 pd=23 ps=23 $ predrv and post latch gates, strong n lifts the predrv crossing, lvt starts the predrv rise sooner at ss
xdpebp peb peq vdd vdd sky130_fd_pr__pfet_01v8 w=23.8 l=0.15 ad=6.902 as=6.902 pd=48.18 ps=48.18 $ predrv and post latch gates, about 90 um
xdpebn peb peq vss vss sky130_fd_pr__nfet_01v8_lvt w=11.2 l=0.15 ad=3.248 as=3.248 pd=23 ps=23 $ predrv and post latch gates, strong n lifts the predrv crossing, lvt starts the predrv rise sooner at ss
xdpop po poqb vdd vdd sky130_fd_pr__pfet_01v8 w=23.8 l=0.15 ad=6.902 as=6.902 pd=48.18 ps=48.18 $ predrv and post latch gates, about 90 um
xdpon po poqb vss vss sky130_fd_pr__nfet_01v8_lvt w=11.2 l=0.15 ad=3.248 as=3.248 pd=23 ps=23 $ predrv and post latch gates, strong n lifts the predrv crossing, lvt starts the predrv rise sooner at ss
xdpobp pob poq vdd vdd sky130_fd_pr__pfet_01v8 w=23.8 l=0.15 ad=6.902 as=6.902 pd=48.18 ps=48.18 $ predrv and post latch gates, about 90 um
xdpobn pob poq vss vss sky130_fd_pr__nfet_01v8_lvt w=11.2 l=0.15 ad=3.248 as=3.248 pd=23 ps=23 $ predrv and post latch gates, strong n lifts the predrv crossing, lvt starts the predrv rise sooner at ss

* post output gate load
* me and mo also drive the post latches, so pe and po carry the same gate load to launch alike
xlpep vdd pe vdd vdd sky130_fd_pr__pfet_01v8 w=16.5 l=0.15 ad=4.785 as=4.785 pd=33.58 ps=33.58 $ matches a post latch input
xlpen vss pe vss vss sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ matches a post latch input
xlpebp vdd peb vdd vdd sky130_fd_pr__pfet_01v8 w=16.5 l=0.15 ad=4.785 as=4.785 pd=33.58 ps=33.58 $ matches a post latch input
xlpebn vss peb vss vss sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ matches a post latch input
xlpop vdd po vdd vdd sky130_fd_pr__pfet_01v8 w=16.5 l=0.15 ad=4.785 as=4.785 pd=33.58 ps=33.58 $ matches a post latch input
xlpon vss po vss vss sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ matches a post latch input
xlpobp vdd pob vdd vdd sky130_fd_pr__pfet_01v8 w=16.5 l=0.15 ad=4.785 as=4.785 pd=33.58 ps=33.58 $ matches a post latch input
xlpobn vss pob vss vss sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ matches a post latch input

* launch pull-up assist
* the pmos side of every launch is the slow one. A cross-coupled pair pulls the rising node up once the other
* node falls, which brings the two edges at the mux gates together and widens the window at ss
xelxa el elb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak against the lvt stack, so a launch still flips it
xelxb elb el vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak against the lvt stack, so a launch still flips it
xosxa os osb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak against the lvt stack, so a launch still flips it
xosxb osb os vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak against the lvt stack, so a launch still flips it
xpoxa poq poqb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak against the lvt stack, so a launch still flips it
xpoxb poqb poq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak against the lvt stack, so a launch still flips it
xpexa peq peqb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak against the lvt stack, so a launch still flips it
xpexb peqb peq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak against the lvt stack, so a launch still flips it

* launch input buffers
* the launch stacks take es and om through inverters from the opposite node, because their gates would
* otherwise kick the closed slave and master, which hold only on minimum keepers, when the launch opens
xesdp esd esb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ settles within the half period before the launch
xesdn esd esb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ settles within the half period before the launch
xesbdp esbd es vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ settles within the half period before the launch
xesbdn esbd es vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ settles within the half period before the launch
xomdp omd omb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ settles within the half period before the launch
xomdn omd omb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ settles within the half period before the launch
xombdp ombd om vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ settles within the half period before the launch
xombdn ombd om vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ settles within the half period before the launch

* output skew pairs
* cross-coupled inverters hold back the leading output of each pair at ff, where the n side leads by about
* 20 ps, and barely act at ss, where the two sides are already aligned. Hold at ff rises with little cost at ss
xsmep me meb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a fifth of the driver, so it only steers the crossing
xsmen me meb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a fifth of the driver, so it only steers the crossing
xsmebp meb me vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a fifth of the driver, so it only steers the crossing
xsmebn meb me vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a fifth of the driver, so it only steers the crossing
xsmop mo mob vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a fifth of the driver, so it only steers the crossing
xsmon mo mob vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a fifth of the driver, so it only steers the crossing
xsmobp mob mo vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a fifth of the driver, so it only steers the crossing
xsmobn mob mo vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a fifth of the driver, so it only steers the crossing
xspep pe peb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a fifth of the driver, so it only steers the crossing
xspen pe peb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a fifth of the driver, so it only steers the crossing
xspebp peb pe vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a fifth of the driver, so it only steers the crossing
xspebn peb pe vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a fifth of the driver, so it only steers the crossing
xspop po pob vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a fifth of the driver, so it only steers the crossing
xspon po pob vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a fifth of the driver, so it only steers the crossing
xspobp pob po vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a fifth of the driver, so it only steers the crossing
xspobn pob po vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a fifth of the driver, so it only steers the crossing

.ends
