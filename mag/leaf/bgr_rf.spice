* mag/leaf/bgr_rf.spice -- schematic of mag/leaf/bgr_rf.mag (scripts/leaf/mk_bgr_rf.tcl, bgr_lib.tcl) -- 63 stripes in series
.subckt bgr_rf P N B
XR1 N s1 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR2 s1 s2 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR3 s2 s3 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR4 s3 s4 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR5 s4 s5 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR6 s5 s6 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR7 s6 s7 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR8 s7 s8 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR9 s8 s9 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR10 s9 s10 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR11 s10 s11 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR12 s11 s12 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR13 s12 s13 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR14 s13 s14 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR15 s14 s15 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR16 s15 s16 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR17 s16 s17 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR18 s17 s18 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR19 s18 s19 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR20 s19 s20 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR21 s20 s21 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR22 s21 s22 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR23 s22 s23 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR24 s23 s24 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR25 s24 s25 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR26 s25 s26 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR27 s26 s27 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR28 s27 s28 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR29 s28 s29 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR30 s29 s30 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR31 s30 s31 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR32 s31 s32 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR33 s32 s33 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR34 s33 s34 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR35 s34 s35 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR36 s35 s36 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR37 s36 s37 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR38 s37 s38 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR39 s38 s39 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR40 s39 s40 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR41 s40 s41 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR42 s41 s42 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR43 s42 s43 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR44 s43 s44 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR45 s44 s45 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR46 s45 s46 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR47 s46 s47 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR48 s47 s48 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR49 s48 s49 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR50 s49 s50 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR51 s50 s51 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR52 s51 s52 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR53 s52 s53 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR54 s53 s54 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR55 s54 s55 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR56 s55 s56 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR57 s56 s57 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR58 s57 s58 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR59 s58 s59 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR60 s59 s60 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR61 s60 s61 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR62 s61 s62 B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
XR63 s62 P B sky130_fd_pr__res_high_po_0p35 L=45.76 mult=1 m=1
.ends
