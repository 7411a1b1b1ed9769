* sqn_buffer -- output buffer: NMOS source followers from the tank into the mixer input,
* 300 fF per side (the specification's load), with switched current sinks.
* Ports: in_p in_n (tank tp/tn, DC at vdd through the tank coils), out_p out_n, vbuf (the
* bias block sources 100 uA into the reference diode here), en, vdd, vss.
* Design (reference thesis, Christensen, Low Power RF Filtering for CMOS Transceivers, sec.
* 6.5.5, buffer; no capacitive divider in this first cut: the gain is cut nowhere, so the full
* tank swing reaches the output):
*  - follower: gm + gmb must put the output pole at >= 3 f0 with 300 fF plus its own Cgs:
*    2*pi*6 GHz*0.35 pF = 13 mS; at 2 mA and gm/Id ~ 8 on L = 0.15 um that needs W ~ 40 um.
*    Its gate sits at vdd, so the output rests at about vdd - Vgs(body effect) ~ 0.85 V,
*    leaving the sink ~0.8 V of headroom.
*  - sink: 20:1 mirror of the 100 uA reference, L = 0.5 um for output resistance and
*    matching (the two sides' currents set the buffers' common gain); 40 fingers against a
*    2-finger diode of the same finger, so the ratio is by layout units.
*  - en switch in series with each sink, 40 um: ~25 mV at 2 mA, and it holds the sink off
*    in power-down whatever vbuf does; vbuf itself is pulled to vss by the bias block.
*  - its input conductance with a capacitive load is negative (~ -0.15 mS a side): counted in
*    the tank budget, not fought here.
* Junction areas: a finger of width wf has drain and source strips 0.29 um long; with nf
* fingers, inner strips are shared: ad = as ~= 0.29*W*(nf+1)/(2*nf), pd = ps ~= 2*(ad/0.29)
* + 0.58*(nf+1)/2 (per side, perimeter on the long edges plus the ends).
.subckt sqn_buffer in_p in_n out_p out_n vbuf en vdd vss
* followers: W = 40 um in 8 fingers of 5 um
xmfp vdd in_p out_p vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=6.53 as=6.53 pd=47.6 ps=47.6
xmfn vdd in_n out_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=6.53 as=6.53 pd=47.6 ps=47.6
* sinks: 40 fingers of 2 um at L = 0.5 um, mirror (20:1) of the 2-finger diode; the diode's
* overdrive stays near 0.35 V so the sink keeps > 0.2 V of saturation margin under the
* output's ~0.85 V rest
xmsp out_p vbuf sp vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=40 ad=11.9 as=11.9 pd=94.2 ps=94.2
xmsn out_n vbuf sn vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=40 ad=11.9 as=11.9 pd=94.2 ps=94.2
xmd vbuf vbuf vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16
* en switches: 40 um at L = 0.15 um in 8 fingers
xmep sp en vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=6.53 as=6.53 pd=47.6 ps=47.6
xmen sn en vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=6.53 as=6.53 pd=47.6 ps=47.6
.ends sqn_buffer
