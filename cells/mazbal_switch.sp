.subckt mazbal_switch_core a b gate bias vddh vss body dnw w=10 nf=2 wff=1 wsd=0.35 lsd=10 wg=0.35 lg=10 wb=0.35 lb=10 wdn=0.35 ldn=10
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
.ends mazbal_switch_core

.subckt mazbal_switch a b gate bias vddh vss w=10 nf=2 wff=1 wsd=0.35 lsd=10 wg=0.35 lg=10 wb=0.35 lb=10 wdn=0.35 ldn=10
xcore a b gate bias vddh vss body dnw mazbal_switch_core w={w} nf={nf} wff={wff} wsd={wsd} lsd={lsd} wg={wg} lg={lg} wb={wb} lb={lb} wdn={wdn} ldn={ldn}

* feed-forward mim plates
* xff1 and xff4 have their bottom plates on the channel ends; xff2 and xff3 lie wholly inside the
* core, so their plates are split onto the ends too, exact for an on stack and a small share of an off one
xpff1 a vss mazbal_plate w={wff} l={wff}
xpff2 a vss mazbal_plate w={wff} l={wff}
xpff3 b vss mazbal_plate w={wff} l={wff}
xpff4 b vss mazbal_plate w={wff} l={wff}

* well junctions, p-well over both devices with a 1 um tap ring, deep n-well 1.5 um beyond
dpw body dnw mazbal_pw2dn area={(2*nf*1.08+3.16)*(w/nf+2)} pj={2*(2*nf*1.08+3.16+w/nf+2)}
dsub vss dnw mazbal_ps2dn area={(2*nf*1.08+6.16)*(w/nf+5)} pj={2*(2*nf*1.08+6.16+w/nf+5)}
* well junctions as the kit's pw2dn and ps2dn, but with rs finite
* the kit's rs of 900e-12 over an area in um2 leaves about 1e-13 ohm, whose stiff internal node
* makes every large-signal transient ten times slower; 500 ohm um2 (a few ohms per well) is a
* spreading-resistance estimate far below the wells' own feeds
.model mazbal_pw2dn d level=3 tlevc=1 area=1e12 cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348 cta=0.0016157 ctp=0.0008
+ tpb=0.0025003 tphp=0.001675 js=1.4693e-017 jsw=7.41e-018 n=1.0791 rs=500
+ ik={2.08e-009/1e-12} bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106 eg=1.17 xti=3.0 tref=30
+ gap1=0.000473 gap2=1110
.model mazbal_ps2dn d level=3 tlevc=1 area=1e12 cj={sw_dnw_sub_cj*1e-12} mj=0.49 pb=0.5348
+ cjsw={8.1664e-010*1e-6*sw_func_dnw_sub_cj} mjsw=0.20024 php=0.5348 cta=0.0016157 ctp=0.0008
+ tpb=0.0025003 tphp=0.001675 js=6.1049e-017 jsw=8.1115e-016 n=1.0791 rs=500
+ ik={2.08e-009/1e-12} bv={16.95/(1+0.2*(sw_func_dnw_sub_cj-1))} ibv=0.00106 eg=1.17 xti=1.0 tref=30
+ gap1=0.000473 gap2=1110
.ends mazbal_switch

.subckt mazbal_switch_drawn a b gate bias vddh vss w=10 nf=2 wff=1 wsd=0.35 lsd=10 wg=0.35 lg=10 wb=0.35 lb=10 wdn=0.35 ldn=10
* a drawn bank takes its well junctions from the extracted layout
xcore a b gate bias vddh vss body dnw mazbal_switch_core w={w} nf={nf} wff={wff} wsd={wsd} lsd={lsd} wg={wg} lg={lg} wb={wb} lb={lb} wdn={wdn} ldn={ldn}
.ends mazbal_switch_drawn

* bottom plate of a mim to the substrate, which the kit's mim models leave out
* area and fringe of the drawn plate (margin beyond the capm) from magic's sky130A extraction rules
.subckt mazbal_plate plate vss w=1 l=1 area=12.37e-18 fringe=40.99e-18 margin=0.3
cplate plate vss {area*(w+2*margin)*(l+2*margin)+2*fringe*(w+l+4*margin)}
.ends mazbal_plate

* the same for cap_mim_m3_2, whose bottom plate is metal 4
.subckt mazbal_plate_m4 plate vss w=1 l=1 area=8.42e-18 fringe=36.68e-18 margin=0.3
xplate plate vss mazbal_plate w={w} l={l} area={area} fringe={fringe} margin={margin}
.ends mazbal_plate_m4
