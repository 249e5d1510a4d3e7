.subckt cmfb vdd vss outp outn cmfb vcm vbcm phi1 phi1b phi2 phi2b

* REFERENCE
* 2 uA from the filtered bias into a PMOS diode at the second-stage sources' length. Refresh charge
* (VCM - reference) then centres the outputs. 2.02 um puts them within 4 mV of VCM at every corner,
* where the D9 check allows 5 mV.
XMreference reference vbcm vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdiode reference reference vdd vdd sg13_lv_pmos w=2.02u l=2u ng=1 as=0.69p ad=0.69p ps=4.72u pd=4.72u

* SENSE
* 100 fF a side, 8.1 um square.
XCsensep outp cmfb cap_cmim w=8.1u l=8.1u
XCsensen outn cmfb cap_cmim w=8.1u l=8.1u

* REFRESH
* 100 fF a side, 7.95 um square, charged to VCM - reference in track and laid across the sense
* capacitors in hold. The switches move femtocoulombs, so minimum transmission gates serve.
XCrefreshp leftp rightp cap_cmim w=7.95u l=7.95u
XCrefreshn leftn rightn cap_cmim w=7.95u l=7.95u

XMvcmpn leftp phi1 vcm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMvcmpp leftp phi1b vcm vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMrefpn rightp phi1 reference vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMrefpp rightp phi1b reference vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMoutpn leftp phi2 outp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMoutpp leftp phi2b outp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMcmfbpn rightp phi2 cmfb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMcmfbpp rightp phi2b cmfb vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u

XMvcmnn leftn phi1 vcm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMvcmnp leftn phi1b vcm vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMrefnn rightn phi1 reference vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMrefnp rightn phi1b reference vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMoutnn leftn phi2 outn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMoutnp leftn phi2b outn vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMcmfbnn rightn phi2 cmfb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMcmfbnp rightn phi2b cmfb vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
.ends
