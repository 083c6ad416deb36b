* itsy_rca8: 8-bit ripple-carry macro, written by itsy-slice from the slice description (itsy_fa_slice) and the width
* slices stack N / FS / N ...; carry by abutment; VVPWR shared by slices 2j, 2j+1
* itsy_fa_slice: written by itsy-slice from the slice description
.subckt itsy_fa_slice a b ci SLEEP VGND VPWR VVPWR s co
Xxp_MN1_0 xp_nr a VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xxp_MN2_0 xp_nr b VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xxp_MP1_0 xp_x1 a VVPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xxp_MP2_0 xp_nr b xp_x1 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xxp_MN5_0 p xp_nr VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xxp_MN3_0 p a xp_x2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xxp_MN4_0 xp_x2 b VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xxp_MP5_0 p xp_nr xp_x3 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xxp_MP3_0 xp_x3 a VVPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xxp_MP4_0 xp_x3 b VVPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xib_MN_0 pb p VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xib_MN_1 VGND p pb VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xib_MP_0 pb p VVPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xib_MP_1 VVPWR p pb VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xcpb_MC_0 pb SLEEP VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xvi_MNI_0 vi_Ab pb VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
Xvi_MPI_0 vi_Ab pb VVPWR VPWR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
Xvi_MPL_0 v vi_Ab a VPWR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
Xvi_MNL_0 v vi_Ab VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
Xvi_MNR_0 v pb a VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xnr_MNA_0 n u VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xnr_MNB_0 n v VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xnr_MPA_0 nr_x1 u VVPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xnr_MPB_0 n v nr_x1 VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xic_MN_0 co n VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xic_MP_0 co n VVPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xcco_MC_0 co SLEEP VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xua_MPL_0 u pb ci VPWR sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
Xua_MNL_0 u pb VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
Xua_MNR_0 u ua_Ab ci VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xua_MNI_0 ua_Ab pb VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xua_MPI_0 ua_Ab pb VVPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xxs_MN1_0 xs_nr pb VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xxs_MN2_0 xs_nr ci VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xxs_MP1_0 xs_x1 pb VVPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xxs_MP2_0 xs_nr ci xs_x1 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xxs_MN5_0 sn xs_nr VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xxs_MN3_0 sn pb xs_x2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xxs_MN4_0 xs_x2 ci VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xxs_MP5_0 sn xs_nr xs_x3 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xxs_MP3_0 xs_x3 pb VVPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xxs_MP4_0 xs_x3 ci VVPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xis_MN_0 s sn VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xis_MP_0 s sn VVPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xhdr_MH_0 VVPWR SLEEP VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xhdr_MH_1 VPWR SLEEP VVPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xhdr_MH_2 VVPWR SLEEP VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xhdr_MH_3 VPWR SLEEP VVPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xhdr_MH_4 VVPWR SLEEP VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xhdr_MD_0 VVPWR SLEEP VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xcs_MC_0 s SLEEP VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
* itsy_fa_slice: written by itsy-slice from the slice description
.subckt itsy_fa_slice_odd a b ci SLEEP VGND VPWR VVPWR s co
Xxp_MN1_0 xp_nr a VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xxp_MN2_0 xp_nr b VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xxp_MP1_0 xp_x1 a VVPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xxp_MP2_0 xp_nr b xp_x1 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xxp_MN5_0 p xp_nr VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xxp_MN3_0 p a xp_x2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xxp_MN4_0 xp_x2 b VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xxp_MP5_0 p xp_nr xp_x3 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xxp_MP3_0 xp_x3 a VVPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xxp_MP4_0 xp_x3 b VVPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xib_MN_0 pb p VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xib_MN_1 VGND p pb VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xib_MP_0 pb p VVPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xib_MP_1 VVPWR p pb VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xcpb_MC_0 pb SLEEP VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xvi_MNI_0 vi_Ab pb VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
Xvi_MPI_0 vi_Ab pb VVPWR VPWR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
Xvi_MPL_0 v vi_Ab a VPWR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
Xvi_MNL_0 v vi_Ab VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
Xvi_MNR_0 v pb a VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xnr_MNA_0 n u VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xnr_MNB_0 n v VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xnr_MPA_0 nr_x1 u VVPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xnr_MPB_0 n v nr_x1 VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xic_MN_0 co n VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xic_MP_0 co n VVPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xcco_MC_0 co SLEEP VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xua_MPL_0 u pb ci VPWR sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
Xua_MNL_0 u pb VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
Xua_MNR_0 u ua_Ab ci VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xua_MNI_0 ua_Ab pb VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xua_MPI_0 ua_Ab pb VVPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xxs_MN1_0 xs_nr pb VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xxs_MN2_0 xs_nr ci VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xxs_MP1_0 xs_x1 pb VVPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xxs_MP2_0 xs_nr ci xs_x1 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xxs_MN5_0 sn xs_nr VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xxs_MN3_0 sn pb xs_x2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xxs_MN4_0 xs_x2 ci VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xxs_MP5_0 sn xs_nr xs_x3 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xxs_MP3_0 xs_x3 pb VVPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xxs_MP4_0 xs_x3 ci VVPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xis_MN_0 s sn VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xis_MP_0 s sn VVPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xhdr_MH_0 VVPWR SLEEP VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xhdr_MH_1 VPWR SLEEP VVPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xhdr_MH_2 VVPWR SLEEP VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xhdr_MH_3 VPWR SLEEP VVPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xhdr_MH_4 VVPWR SLEEP VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xhdr_MD_0 VVPWR SLEEP VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xcs_MC_0 s SLEEP VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt itsy_rca8 a[0] a[1] a[2] a[3] a[4] a[5] a[6] a[7] b[0] b[1] b[2] b[3] b[4] b[5] b[6] b[7] ci SLEEP VGND VPWR s[0] s[1] s[2] s[3] s[4] s[5] s[6] s[7] co
Xbit0 a[0] b[0] ci SLEEP VGND VPWR vvpwr0 s[0] c1 itsy_fa_slice
Xbit1 a[1] b[1] c1 SLEEP VGND VPWR vvpwr0 s[1] c2 itsy_fa_slice_odd
Xbit2 a[2] b[2] c2 SLEEP VGND VPWR vvpwr1 s[2] c3 itsy_fa_slice
Xbit3 a[3] b[3] c3 SLEEP VGND VPWR vvpwr1 s[3] c4 itsy_fa_slice_odd
Xbit4 a[4] b[4] c4 SLEEP VGND VPWR vvpwr2 s[4] c5 itsy_fa_slice
Xbit5 a[5] b[5] c5 SLEEP VGND VPWR vvpwr2 s[5] c6 itsy_fa_slice_odd
Xbit6 a[6] b[6] c6 SLEEP VGND VPWR vvpwr3 s[6] c7 itsy_fa_slice
Xbit7 a[7] b[7] c7 SLEEP VGND VPWR vvpwr3 s[7] co itsy_fa_slice_odd
.ends
