.subckt mazbal_switch a b gate bias vddh vss w=10 nf=2 wff=1 wsd=0.35 lsd=10 wg=0.35 lg=10 wb=0.35 lb=10 wdn=0.35 ldn=10
* stacked pair in one isolated p-well, gate and body floating at rf
* contacted strips 0.58 um, alternate strips drain and source, nf+1 strips per device with the outer node on the fewer
xm1 a g1 mid body sky130_fd_pr__nfet_g5v0d10v5 w={w} l=0.5 nf={nf} ad={floor((nf+1)/2)*w/nf*0.58} as={(floor(nf/2)+1)*w/nf*0.58} pd={floor((nf+1)/2)*2*(w/nf+0.58)} ps={(floor(nf/2)+1)*2*(w/nf+0.58)}
xm2 mid g2 b body sky130_fd_pr__nfet_g5v0d10v5 w={w} l=0.5 nf={nf} ad={(floor(nf/2)+1)*w/nf*0.58} as={floor((nf+1)/2)*w/nf*0.58} pd={(floor(nf/2)+1)*2*(w/nf+0.58)} ps={floor((nf+1)/2)*2*(w/nf+0.58)}

* feed-forward caps, gate rides at the channel midpoint
xff1 a g1 sky130_fd_pr__cap_mim_m3_1 w={wff} l={wff}
xff2 g1 mid sky130_fd_pr__cap_mim_m3_1 w={wff} l={wff}
xff3 mid g2 sky130_fd_pr__cap_mim_m3_1 w={wff} l={wff}
xff4 g2 b sky130_fd_pr__cap_mim_m3_1 w={wff} l={wff}

* gate feeds
xrg1 gate g1 vss sky130_fd_pr__res_high_po w={wg} l={lg}
xrg2 gate g2 vss sky130_fd_pr__res_high_po w={wg} l={lg}

* source-drain bias feeds
xra bias a vss sky130_fd_pr__res_high_po w={wsd} l={lsd}
xrm bias mid vss sky130_fd_pr__res_high_po w={wsd} l={lsd}
xrb bias b vss sky130_fd_pr__res_high_po w={wsd} l={lsd}

* body and deep n-well feeds
xrbody vss body vss sky130_fd_pr__res_high_po w={wb} l={lb}
xrdnw vddh dnw vss sky130_fd_pr__res_high_po w={wdn} l={ldn}

* well junctions, p-well over both devices with a 1 um tap ring, deep n-well 1.5 um beyond
xdpw body dnw sky130_fd_pr__model__parasitic__diode_pw2dn area={(2*nf*1.08+3.16)*(w/nf+2)} perim={2*(2*nf*1.08+3.16+w/nf+2)}
xdsub vss dnw sky130_fd_pr__model__parasitic__diode_ps2dn area={(2*nf*1.08+6.16)*(w/nf+5)} perim={2*(2*nf*1.08+6.16+w/nf+5)}
.ends mazbal_switch
