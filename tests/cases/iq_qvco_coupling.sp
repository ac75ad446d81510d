* Coupled cores of a quadrature oscillator, bank and bias left out

.subckt qvco ip in qp qn vtune b0 b1 b2 b3 en ib vdd vss
XMswIp ip in sip vss sg13_lv_nmos w=80u l=0.13u ng=40
XMswIn in ip sin vss sg13_lv_nmos w=80u l=0.13u ng=40
XMcpI sip cip ti vss sg13_lv_nmos w=40u l=0.13u ng=20
+ as=8.2p ad=7.6p ps=52.2u pd=47.6u  ; coupling
XMcnI sin cin ti vss sg13_lv_nmos w=40u l=0.13u ng=20
+ as=8.2p ad=7.6p ps=52.2u pd=47.6u
XMtailI ti ib vss vss sg13_lv_nmos w=190u l=0.5u ng=38
XRcIp qp cip vss rppd w=0.5u l=0.5u
XRcIn qn cin vss rppd w=0.5u l=0.5u
XMswQp qp qn sqp vss sg13_lv_nmos w=80u l=0.13u ng=40
XMswQn qn qp sqn vss sg13_lv_nmos w=80u l=0.13u ng=40
XMcpQ sqp cqp tq vss sg13_lv_nmos w=40u l=0.13u ng=20
+ as=8.2p ad=7.6p ps=52.2u pd=47.6u
XMcnQ sqn cqn tq vss sg13_lv_nmos w=40u l=0.13u ng=20
+ as=8.2p ad=7.6p ps=52.2u pd=47.6u
XMtailQ tq ib vss vss sg13_lv_nmos w=190u l=0.5u ng=38
XRcQp in cqp vss rppd w=0.5u l=0.5u
XRcQn ip cqn vss rppd w=0.5u l=0.5u
XcoilI ip in vdd vss coil
XcoilQ qp qn vdd vss coil
XRbias vdd ib vss rppd w=0.5u l=20u
.ends qvco
