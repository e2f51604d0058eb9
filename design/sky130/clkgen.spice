* written by: nundrift build --kit sky130
.subckt clkgen clk rst p1 p1_b p1a p1a_b p2 p2_b p2a p2a_b pe pe_b po po_b vdd vss
xck0n ck_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
xck0p ck_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1
xck1n ck ck_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
xck1p ck ck_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1
xfrt1n rst ck fr_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xfrt1p rst ck_b fr_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xfrg1n fr_m_b fr_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xfrg1p fr_m_b fr_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xfrk1n fr_m_k fr_m_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
xfrk1p fr_m_k fr_m_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
xfrt2n fr_m_k ck_b fr_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xfrt2p fr_m_k ck fr_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xfrt3n fr_m_b ck_b fr_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xfrt3p fr_m_b ck fr_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xfrg2n rst_s fr_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xfrg2p rst_s fr_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xfrk2n fr_s_k rst_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
xfrk2p fr_s_k rst_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
xfrt4n fr_s_k ck fr_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xfrt4p fr_s_k ck_b fr_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xfri2n rst_s_b rst_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xfri2p rst_s_b rst_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xrs0p0 rs0_s0 rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xrs0n0 rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xrs0p1 rst_b rst_s rs0_s0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xrs0n1 rst_b rst_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xrs1n rst_i rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xrs1p rst_i rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xha0n ha_1 qb_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
xha0p ha_1 qb_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1
xha1n da ha_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
xha1p da ha_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1
xhb0n hb_1 qa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
xhb0p hb_1 qa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1
xhb1n db hb_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
xhb1p db hb_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1
xfat1n da ck_b fa_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xfat1p da ck fa_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xfag1n0 fa_m_b fa_m fag1_s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xfag1p0 fa_m_b fa_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xfag1n1 fag1_s0 rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xfag1p1 fa_m_b rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xfak1n fa_m_k fa_m_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
xfak1p fa_m_k fa_m_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
xfat2n fa_m_k ck fa_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xfat2p fa_m_k ck_b fa_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xfat3n fa_m_b ck fa_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xfat3p fa_m_b ck_b fa_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xfag2p0 fag2_s0 fa_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xfag2n0 qa fa_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xfag2p1 qa rst_i fag2_s0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xfag2n1 qa rst_i vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xfak2n fa_s_k qa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
xfak2p fa_s_k qa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
xfat4n fa_s_k ck_b fa_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xfat4p fa_s_k ck fa_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xfai2n qa_b qa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xfai2p qa_b qa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xfbt1n db ck_b fb_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xfbt1p db ck fb_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xfbg1n0 fb_m_b fb_m fbg1_s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xfbg1p0 fb_m_b fb_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xfbg1n1 fbg1_s0 rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xfbg1p1 fb_m_b rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xfbk1n fb_m_k fb_m_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
xfbk1p fb_m_k fb_m_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
xfbt2n fb_m_k ck fb_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xfbt2p fb_m_k ck_b fb_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xfbt3n fb_m_b ck fb_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xfbt3p fb_m_b ck_b fb_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xfbg2p0 fbg2_s0 fb_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xfbg2n0 qb fb_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xfbg2p1 qb rst_i fbg2_s0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xfbg2n1 qb rst_i vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xfbk2n fb_s_k qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
xfbk2p fb_s_k qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
xfbt4n fb_s_k ck_b fb_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xfbt4p fb_s_k ck fb_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xfbi2n qb_b qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xfbi2p qb_b qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xdp10n dp1_0 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 nf=1
xdp10p dp1_0 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 nf=1
xdp11n p1_d dp1_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 nf=1
xdp11p p1_d dp1_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 nf=1
xp1din p1_n p1_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xp1dip p1_n p1_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xdp1a0n dp1a_0 p1a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 nf=1
xdp1a0p dp1a_0 p1a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 nf=1
xdp1a1n p1a_d dp1a_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 nf=1
xdp1a1p p1a_d dp1a_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 nf=1
xp1adin p1a_n p1a_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xp1adip p1a_n p1a_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xdp20n dp2_0 p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 nf=1
xdp20p dp2_0 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 nf=1
xdp21n p2_d dp2_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 nf=1
xdp21p p2_d dp2_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 nf=1
xp2din p2_n p2_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xp2dip p2_n p2_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xdp2a0n dp2a_0 p2a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 nf=1
xdp2a0p dp2a_0 p2a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 nf=1
xdp2a1n p2a_d dp2a_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 nf=1
xdp2a1p p2a_d dp2a_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 nf=1
xp2adin p2a_n p2a_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xp2adip p2a_n p2a_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xdpe0n dpe_0 pe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 nf=1
xdpe0p dpe_0 pe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 nf=1
xdpe1n pe_d dpe_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 nf=1
xdpe1p pe_d dpe_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 nf=1
xpedin pe_n pe_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xpedip pe_n pe_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xdpo0n dpo_0 po vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 nf=1
xdpo0p dpo_0 po vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 nf=1
xdpo1n po_d dpo_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 nf=1
xdpo1p po_d dpo_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 nf=1
xpodin po_n po_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xpodip po_n po_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xg1an0 p1a_x qa g1a_s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xg1ap0 p1a_x qa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xg1an1 g1a_s0 p2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xg1ap1 p1a_x p2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xg2an0 p2a_x qa_b g2a_s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xg2ap0 p2a_x qa_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xg2an1 g2a_s0 p1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xg2ap1 p2a_x p1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xg1ain p1a_r p1a_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xg1aip p1a_r p1a_x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xg2ain p2a_r p2a_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xg2aip p2a_r p2a_x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xg1p0 g1_s0 p1a_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xg1n0 p1_x p1a_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xg1p1 p1_x p1a_d g1_s0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xg1n1 p1_x p1a_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xg2p0 g2_s0 p2a_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xg2n0 p2_x p2a_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xg2p1 p2_x p2a_d g2_s0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xg2n1 p2_x p2a_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xge1n0 pe_1 qa ge1_s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xge1p0 pe_1 qa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xge1n1 ge1_s0 qb_b ge1_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xge1p1 pe_1 qb_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xge1n2 ge1_s1 p2a_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xge1p2 pe_1 p2a_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xge2n0 pe_2 qa_b ge2_s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xge2p0 pe_2 qa_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xge2n1 ge2_s0 qb ge2_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xge2p1 pe_2 qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xge2n2 ge2_s1 p1a_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xge2p2 pe_2 p1a_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xgesn0 pe_r pe_1 ges_s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xgesp0 pe_r pe_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xgesn1 ges_s0 pe_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xgesp1 pe_r pe_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xgen0 pe_x pe_r ge_s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xgep0 pe_x pe_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xgen1 ge_s0 po_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xgep1 pe_x po_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xgo1n0 po_1 qa go1_s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xgo1p0 po_1 qa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xgo1n1 go1_s0 qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xgo1p1 po_1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xgo2n0 po_2 qa_b go2_s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xgo2p0 po_2 qa_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xgo2n1 go2_s0 qb_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xgo2p1 po_2 qb_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xgosn0 po_r po_1 gos_s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xgosp0 po_r po_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xgosn1 gos_s0 po_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xgosp1 po_r po_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xgon0 po_x po_r go_s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xgop0 po_x po_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xgon1 go_s0 pe_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xgop1 po_x pe_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xp1in p1_y p1_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xp1ip p1_y p1_x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xp1bn p1_b p1_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xp1bp p1_b p1_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xp1tn p1 p1_b vss vss sky130_fd_pr__nfet_01v8 w=0.525 l=0.15 nf=1
xp1tp p1 p1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.335 l=0.15 nf=1
xp1ain p1a_y p1a_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xp1aip p1a_y p1a_x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xp1abn p1a_b p1a_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xp1abp p1a_b p1a_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xp1atn p1a p1a_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xp1atp p1a p1a_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.97 l=0.15 nf=1
xp2in p2_y p2_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xp2ip p2_y p2_x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xp2bn p2_b p2_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xp2bp p2_b p2_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xp2tn p2 p2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xp2tp p2 p2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.97 l=0.15 nf=1
xp2ain p2a_y p2a_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xp2aip p2a_y p2a_x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xp2abn p2a_b p2a_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xp2abp p2a_b p2a_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xp2atn p2a p2a_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xp2atp p2a p2a_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.97 l=0.15 nf=1
xpein pe_y pe_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xpeip pe_y pe_x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xpebn pe_b pe_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xpebp pe_b pe_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xpetn pe pe_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xpetp pe pe_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.995 l=0.15 nf=1
xpoin po_y po_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xpoip po_y po_x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xpobn po_b po_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xpobp po_b po_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xpotn po po_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xpotp po po_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.97 l=0.15 nf=1
.ends clkgen
