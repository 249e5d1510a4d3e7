* Typed out by scripts/trimdac.tcl; edit the script, not this file.
.subckt trimdac vdd vss vgp vgn phi2 s m0 m1 m2 m3 m4 vtrh

* UNIT
* 2.25 um square is 7.95 fF in the kit's model. Stepped by VTRH (148 mV typical, made
* from the bias current and independent of VDD) it moves the held output about 1.15 mV.

* SIGN
XMsignn sb s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsignp sb s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VGP SIDE, STEPPED WHEN S IS HIGH
* bit 0
XCp0u1 vgp platep0 cap_cmim w=2.25u l=2.25u
XMnandp0a downp0 phi2 stackp0a vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandp0b stackp0a s stackp0b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandp0c stackp0b m0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandp0d downp0 phi2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandp0e downp0 s vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandp0f downp0 m0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCstackp0a stackp0a vss cap_cmim w=3u l=3u
XCstackp0b stackp0b vss cap_cmim w=3u l=3u
XMinvp0n upp0 downp0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMinvp0p upp0 downp0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XCupp0 upp0 vss cap_cmim w=3u l=3u
XMstepp0 platep0 upp0 vtrh vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrestp0 platep0 downp0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* bit 1
XCp1u1 vgp platep1 cap_cmim w=2.25u l=2.25u
XCp1u2 vgp platep1 cap_cmim w=2.25u l=2.25u
XMnandp1a downp1 phi2 stackp1a vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandp1b stackp1a s stackp1b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandp1c stackp1b m1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandp1d downp1 phi2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandp1e downp1 s vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandp1f downp1 m1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCstackp1a stackp1a vss cap_cmim w=3u l=3u
XCstackp1b stackp1b vss cap_cmim w=3u l=3u
XMinvp1n upp1 downp1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMinvp1p upp1 downp1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XCupp1 upp1 vss cap_cmim w=3u l=3u
XMstepp1 platep1 upp1 vtrh vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrestp1 platep1 downp1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* bit 2
XCp2u1 vgp platep2 cap_cmim w=2.25u l=2.25u
XCp2u2 vgp platep2 cap_cmim w=2.25u l=2.25u
XCp2u3 vgp platep2 cap_cmim w=2.25u l=2.25u
XCp2u4 vgp platep2 cap_cmim w=2.25u l=2.25u
XMnandp2a downp2 phi2 stackp2a vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandp2b stackp2a s stackp2b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandp2c stackp2b m2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandp2d downp2 phi2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandp2e downp2 s vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandp2f downp2 m2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCstackp2a stackp2a vss cap_cmim w=3u l=3u
XCstackp2b stackp2b vss cap_cmim w=3u l=3u
XMinvp2n upp2 downp2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMinvp2p upp2 downp2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XCupp2 upp2 vss cap_cmim w=3u l=3u
XMstepp2 platep2 upp2 vtrh vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrestp2 platep2 downp2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* bit 3
XCp3u1 vgp platep3 cap_cmim w=2.25u l=2.25u
XCp3u2 vgp platep3 cap_cmim w=2.25u l=2.25u
XCp3u3 vgp platep3 cap_cmim w=2.25u l=2.25u
XCp3u4 vgp platep3 cap_cmim w=2.25u l=2.25u
XCp3u5 vgp platep3 cap_cmim w=2.25u l=2.25u
XCp3u6 vgp platep3 cap_cmim w=2.25u l=2.25u
XCp3u7 vgp platep3 cap_cmim w=2.25u l=2.25u
XCp3u8 vgp platep3 cap_cmim w=2.25u l=2.25u
XMnandp3a downp3 phi2 stackp3a vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandp3b stackp3a s stackp3b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandp3c stackp3b m3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandp3d downp3 phi2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandp3e downp3 s vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandp3f downp3 m3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCstackp3a stackp3a vss cap_cmim w=3u l=3u
XCstackp3b stackp3b vss cap_cmim w=3u l=3u
XMinvp3n upp3 downp3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMinvp3p upp3 downp3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XCupp3 upp3 vss cap_cmim w=3u l=3u
XMstepp3 platep3 upp3 vtrh vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrestp3 platep3 downp3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* bit 4
XCp4u1 vgp platep4 cap_cmim w=2.25u l=2.25u
XCp4u2 vgp platep4 cap_cmim w=2.25u l=2.25u
XCp4u3 vgp platep4 cap_cmim w=2.25u l=2.25u
XCp4u4 vgp platep4 cap_cmim w=2.25u l=2.25u
XCp4u5 vgp platep4 cap_cmim w=2.25u l=2.25u
XCp4u6 vgp platep4 cap_cmim w=2.25u l=2.25u
XCp4u7 vgp platep4 cap_cmim w=2.25u l=2.25u
XCp4u8 vgp platep4 cap_cmim w=2.25u l=2.25u
XCp4u9 vgp platep4 cap_cmim w=2.25u l=2.25u
XCp4u10 vgp platep4 cap_cmim w=2.25u l=2.25u
XCp4u11 vgp platep4 cap_cmim w=2.25u l=2.25u
XCp4u12 vgp platep4 cap_cmim w=2.25u l=2.25u
XCp4u13 vgp platep4 cap_cmim w=2.25u l=2.25u
XCp4u14 vgp platep4 cap_cmim w=2.25u l=2.25u
XCp4u15 vgp platep4 cap_cmim w=2.25u l=2.25u
XCp4u16 vgp platep4 cap_cmim w=2.25u l=2.25u
XMnandp4a downp4 phi2 stackp4a vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandp4b stackp4a s stackp4b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandp4c stackp4b m4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandp4d downp4 phi2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandp4e downp4 s vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandp4f downp4 m4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCstackp4a stackp4a vss cap_cmim w=3u l=3u
XCstackp4b stackp4b vss cap_cmim w=3u l=3u
XMinvp4n upp4 downp4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMinvp4p upp4 downp4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XCupp4 upp4 vss cap_cmim w=3u l=3u
XMstepp4 platep4 upp4 vtrh vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrestp4 platep4 downp4 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* VGN SIDE, STEPPED WHEN S IS LOW
* bit 0
XCn0u1 vgn platen0 cap_cmim w=2.25u l=2.25u
XMnandn0a downn0 phi2 stackn0a vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandn0b stackn0a sb stackn0b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandn0c stackn0b m0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandn0d downn0 phi2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandn0e downn0 sb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandn0f downn0 m0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCstackn0a stackn0a vss cap_cmim w=3u l=3u
XCstackn0b stackn0b vss cap_cmim w=3u l=3u
XMinvn0n upn0 downn0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMinvn0p upn0 downn0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XCupn0 upn0 vss cap_cmim w=3u l=3u
XMstepn0 platen0 upn0 vtrh vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrestn0 platen0 downn0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* bit 1
XCn1u1 vgn platen1 cap_cmim w=2.25u l=2.25u
XCn1u2 vgn platen1 cap_cmim w=2.25u l=2.25u
XMnandn1a downn1 phi2 stackn1a vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandn1b stackn1a sb stackn1b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandn1c stackn1b m1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandn1d downn1 phi2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandn1e downn1 sb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandn1f downn1 m1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCstackn1a stackn1a vss cap_cmim w=3u l=3u
XCstackn1b stackn1b vss cap_cmim w=3u l=3u
XMinvn1n upn1 downn1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMinvn1p upn1 downn1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XCupn1 upn1 vss cap_cmim w=3u l=3u
XMstepn1 platen1 upn1 vtrh vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrestn1 platen1 downn1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* bit 2
XCn2u1 vgn platen2 cap_cmim w=2.25u l=2.25u
XCn2u2 vgn platen2 cap_cmim w=2.25u l=2.25u
XCn2u3 vgn platen2 cap_cmim w=2.25u l=2.25u
XCn2u4 vgn platen2 cap_cmim w=2.25u l=2.25u
XMnandn2a downn2 phi2 stackn2a vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandn2b stackn2a sb stackn2b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandn2c stackn2b m2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandn2d downn2 phi2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandn2e downn2 sb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandn2f downn2 m2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCstackn2a stackn2a vss cap_cmim w=3u l=3u
XCstackn2b stackn2b vss cap_cmim w=3u l=3u
XMinvn2n upn2 downn2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMinvn2p upn2 downn2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XCupn2 upn2 vss cap_cmim w=3u l=3u
XMstepn2 platen2 upn2 vtrh vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrestn2 platen2 downn2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* bit 3
XCn3u1 vgn platen3 cap_cmim w=2.25u l=2.25u
XCn3u2 vgn platen3 cap_cmim w=2.25u l=2.25u
XCn3u3 vgn platen3 cap_cmim w=2.25u l=2.25u
XCn3u4 vgn platen3 cap_cmim w=2.25u l=2.25u
XCn3u5 vgn platen3 cap_cmim w=2.25u l=2.25u
XCn3u6 vgn platen3 cap_cmim w=2.25u l=2.25u
XCn3u7 vgn platen3 cap_cmim w=2.25u l=2.25u
XCn3u8 vgn platen3 cap_cmim w=2.25u l=2.25u
XMnandn3a downn3 phi2 stackn3a vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandn3b stackn3a sb stackn3b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandn3c stackn3b m3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandn3d downn3 phi2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandn3e downn3 sb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandn3f downn3 m3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCstackn3a stackn3a vss cap_cmim w=3u l=3u
XCstackn3b stackn3b vss cap_cmim w=3u l=3u
XMinvn3n upn3 downn3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMinvn3p upn3 downn3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XCupn3 upn3 vss cap_cmim w=3u l=3u
XMstepn3 platen3 upn3 vtrh vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrestn3 platen3 downn3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* bit 4
XCn4u1 vgn platen4 cap_cmim w=2.25u l=2.25u
XCn4u2 vgn platen4 cap_cmim w=2.25u l=2.25u
XCn4u3 vgn platen4 cap_cmim w=2.25u l=2.25u
XCn4u4 vgn platen4 cap_cmim w=2.25u l=2.25u
XCn4u5 vgn platen4 cap_cmim w=2.25u l=2.25u
XCn4u6 vgn platen4 cap_cmim w=2.25u l=2.25u
XCn4u7 vgn platen4 cap_cmim w=2.25u l=2.25u
XCn4u8 vgn platen4 cap_cmim w=2.25u l=2.25u
XCn4u9 vgn platen4 cap_cmim w=2.25u l=2.25u
XCn4u10 vgn platen4 cap_cmim w=2.25u l=2.25u
XCn4u11 vgn platen4 cap_cmim w=2.25u l=2.25u
XCn4u12 vgn platen4 cap_cmim w=2.25u l=2.25u
XCn4u13 vgn platen4 cap_cmim w=2.25u l=2.25u
XCn4u14 vgn platen4 cap_cmim w=2.25u l=2.25u
XCn4u15 vgn platen4 cap_cmim w=2.25u l=2.25u
XCn4u16 vgn platen4 cap_cmim w=2.25u l=2.25u
XMnandn4a downn4 phi2 stackn4a vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandn4b stackn4a sb stackn4b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandn4c stackn4b m4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandn4d downn4 phi2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandn4e downn4 sb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnandn4f downn4 m4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCstackn4a stackn4a vss cap_cmim w=3u l=3u
XCstackn4b stackn4b vss cap_cmim w=3u l=3u
XMinvn4n upn4 downn4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMinvn4p upn4 downn4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XCupn4 upn4 vss cap_cmim w=3u l=3u
XMstepn4 platen4 upn4 vtrh vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrestn4 platen4 downn4 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends
