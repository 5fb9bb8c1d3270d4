* ------------------------------------------------------------------
* cells.spice   cores, buffers and SR latch of the core attempts
* ------------------------------------------------------------------
*
* These cells are never signed off and are not in the block's layout.

* ------------------------------------------------------------------
* Plain core: pMOS pair on vlat, drains on the latch nodes, nMOS reset
* (the topology of the sizing study's pMOS-pair sizings)
* ------------------------------------------------------------------

.subckt plain_core clkg INP INN san sap VDD VSS
+ wclk=1 lclk=0.5 wlp=0.42 llp=1 wln=2 lln=0.5 win=6 lin=0.5 wr=1 lr=0.15
XMCLK vlat clkg VDD VDD sky130_fd_pr__pfet_01v8_lvt L={lclk} W={wclk} nf=1 m=1
XMPL san sap vlat VDD sky130_fd_pr__pfet_01v8_lvt L={llp} W={wlp} nf=1 m=1
XMPR sap san vlat VDD sky130_fd_pr__pfet_01v8_lvt L={llp} W={wlp} nf=1 m=1
XMNL san sap VSS VSS sky130_fd_pr__nfet_01v8_lvt L={lln} W={wln} nf=1 m=1
XMNR sap san VSS VSS sky130_fd_pr__nfet_01v8_lvt L={lln} W={wln} nf=1 m=1
XMINP san INP vlat VDD sky130_fd_pr__pfet_01v8_lvt L={lin} W={win} nf=1 m=1
XMINN sap INN vlat VDD sky130_fd_pr__pfet_01v8_lvt L={lin} W={win} nf=1 m=1
XMRL san clkg VSS VSS sky130_fd_pr__nfet_01v8_lvt L={lr} W={wr} nf=1 m=1
XMRR sap clkg VSS VSS sky130_fd_pr__nfet_01v8_lvt L={lr} W={wr} nf=1 m=1
.ends

* ------------------------------------------------------------------
* nMOS-pair core: the block's sampler core with its sizes as parameters
* ------------------------------------------------------------------

.subckt nmos_core clkg INP INN san sap VDD VSS
+ wclk=1 lclk=0.5 wlp=0.42 llp=1 wln=2 lln=0.5 win=2 lin=0.5 wr=1 lr=0.5
XMCLK vlat clkg VDD VDD sky130_fd_pr__pfet_01v8_lvt L={lclk} W={wclk} nf=1 m=1
XMPL san sap vlat VDD sky130_fd_pr__pfet_01v8_lvt L={llp} W={wlp} nf=1 m=1
XMPR sap san vlat VDD sky130_fd_pr__pfet_01v8_lvt L={llp} W={wlp} nf=1 m=1
XMNL san sap VSS VSS sky130_fd_pr__nfet_01v8_lvt L={lln} W={wln} nf=1 m=1
XMNR sap san VSS VSS sky130_fd_pr__nfet_01v8_lvt L={lln} W={wln} nf=1 m=1
XMINP san INP VSS VSS sky130_fd_pr__nfet_01v8_lvt L={lin} W={win} nf=1 m=1
XMINN sap INN VSS VSS sky130_fd_pr__nfet_01v8_lvt L={lin} W={win} nf=1 m=1
XMRL san clkg VSS VSS sky130_fd_pr__nfet_01v8_lvt L={lr} W={wr} nf=1 m=1
XMRR sap clkg VSS VSS sky130_fd_pr__nfet_01v8_lvt L={lr} W={wr} nf=1 m=1
.ends

* ------------------------------------------------------------------
* Window core: the pair's drains dl and dr reach the latch nodes through
* pMOS switches, each cut when the opposite node's buffer fires
* ------------------------------------------------------------------
*
* MSWL joins dl to san and is gated by wl, the inverse of sap's buffer
* first-inverter output sap_mid, so once sap is read high the pair no longer
* feeds the losing node san. In precharge both switches are on and MEQ shorts
* dl to dr, which clears the last decision from the inner nodes without
* pulling them to VSS, because a step of both drains to VSS couples into the
* inputs and raises the kickback at ff_hot. The
* n-well of the pair, switches and latch pMOS and the p-well of the latch nMOS
* are the ports NW and PW, which the top ties to the rails or to a bias.

.subckt window_core clkg INP INN san sap san_mid sap_mid VDD VSS NW PW
+ wclk=1 lclk=0.5 wlp=0.42 llp=1 wln=2 lln=0.5 win=8 lin=0.35 wr=1 lr=0.5
+ wsw=2 lsw=0.35 wwp=0.42 lwp=0.5 wwn=0.42 lwn=0.5 weq=1 leq=0.5
XMCLK vlat clkg VDD VDD sky130_fd_pr__pfet_01v8_lvt L={lclk} W={wclk} nf=1 m=1
XMPL san sap vlat NW sky130_fd_pr__pfet_01v8_lvt L={llp} W={wlp} nf=1 m=1
XMPR sap san vlat NW sky130_fd_pr__pfet_01v8_lvt L={llp} W={wlp} nf=1 m=1
XMNL san sap VSS PW sky130_fd_pr__nfet_01v8_lvt L={lln} W={wln} nf=1 m=1
XMNR sap san VSS PW sky130_fd_pr__nfet_01v8_lvt L={lln} W={wln} nf=1 m=1
XMINP dl INP vlat NW sky130_fd_pr__pfet_01v8_lvt L={lin} W={win} nf=1 m=1
XMINN dr INN vlat NW sky130_fd_pr__pfet_01v8_lvt L={lin} W={win} nf=1 m=1
XMSWL san wl dl NW sky130_fd_pr__pfet_01v8_lvt L={lsw} W={wsw} nf=1 m=1
XMSWR sap wr dr NW sky130_fd_pr__pfet_01v8_lvt L={lsw} W={wsw} nf=1 m=1
XMRL san clkg VSS VSS sky130_fd_pr__nfet_01v8_lvt L={lr} W={wr} nf=1 m=1
XMRR sap clkg VSS VSS sky130_fd_pr__nfet_01v8_lvt L={lr} W={wr} nf=1 m=1
XMEQ dl clkg dr VSS sky130_fd_pr__nfet_01v8_lvt L={leq} W={weq} nf=1 m=1
XMWLP wl sap_mid VDD VDD sky130_fd_pr__pfet_01v8_lvt L={lwp} W={wwp} nf=1 m=1
XMWLN wl sap_mid VSS VSS sky130_fd_pr__nfet_01v8_lvt L={lwn} W={wwn} nf=1 m=1
XMWRP wr san_mid VDD VDD sky130_fd_pr__pfet_01v8_lvt L={lwp} W={wwp} nf=1 m=1
XMWRN wr san_mid VSS VSS sky130_fd_pr__nfet_01v8_lvt L={lwn} W={wwn} nf=1 m=1
.ends

* ------------------------------------------------------------------
* Buffer with its first-inverter output brought out as mid
* ------------------------------------------------------------------

.subckt tap_buffer A mid Y VDD VSS PW
+ wp1=0.42 lp1=0.5 wn1=1 ln1=0.5 wp2=0.42 lp2=0.5 wn2=1 ln2=0.5
XMP1 mid A VDD VDD sky130_fd_pr__pfet_01v8_lvt L={lp1} W={wp1} nf=1 m=1
XMN1 mid A VSS PW sky130_fd_pr__nfet_01v8_lvt L={ln1} W={wn1} nf=1 m=1
XMP2 Y mid VDD VDD sky130_fd_pr__pfet_01v8_lvt L={lp2} W={wp2} nf=1 m=1
XMN2 Y mid VSS VSS sky130_fd_pr__nfet_01v8_lvt L={ln2} W={wn2} nf=1 m=1
.ends

* ------------------------------------------------------------------
* NOR SR latch, the block's topology with its sizes as parameters
* ------------------------------------------------------------------

.subckt sized_sr_latch S R QL QLB VDD VSS wsp=1 lsp=0.5 wsn=1 lsn=0.5
XMPA1 pa R VDD VDD sky130_fd_pr__pfet_01v8_lvt L={lsp} W={wsp} nf=1 m=1
XMPA2 QL QLB pa VDD sky130_fd_pr__pfet_01v8_lvt L={lsp} W={wsp} nf=1 m=1
XMNA1 QL R VSS VSS sky130_fd_pr__nfet_01v8_lvt L={lsn} W={wsn} nf=1 m=1
XMNA2 QL QLB VSS VSS sky130_fd_pr__nfet_01v8_lvt L={lsn} W={wsn} nf=1 m=1
XMPB1 pb S VDD VDD sky130_fd_pr__pfet_01v8_lvt L={lsp} W={wsp} nf=1 m=1
XMPB2 QLB QL pb VDD sky130_fd_pr__pfet_01v8_lvt L={lsp} W={wsp} nf=1 m=1
XMNB1 QLB S VSS VSS sky130_fd_pr__nfet_01v8_lvt L={lsn} W={wsn} nf=1 m=1
XMNB2 QLB QL VSS VSS sky130_fd_pr__nfet_01v8_lvt L={lsn} W={wsn} nf=1 m=1
.ends

* ------------------------------------------------------------------
* Window core with vlat, dl and dr brought out
* ------------------------------------------------------------------
*
* The window core device for device, with the common source and the pair's
* drains as ports, so that a top can place its own precharge devices on them.

.subckt window_core_tap clkg INP INN san sap san_mid sap_mid vlat dl dr VDD VSS NW PW
+ wclk=1 lclk=0.5 wlp=0.42 llp=1 wln=2 lln=0.5 win=8 lin=0.35 wr=1 lr=0.5
+ wsw=2 lsw=0.35 wwp=0.42 lwp=0.5 wwn=0.42 lwn=0.5 weq=1 leq=0.5
XMCLK vlat clkg VDD VDD sky130_fd_pr__pfet_01v8_lvt L={lclk} W={wclk} nf=1 m=1
XMPL san sap vlat NW sky130_fd_pr__pfet_01v8_lvt L={llp} W={wlp} nf=1 m=1
XMPR sap san vlat NW sky130_fd_pr__pfet_01v8_lvt L={llp} W={wlp} nf=1 m=1
XMNL san sap VSS PW sky130_fd_pr__nfet_01v8_lvt L={lln} W={wln} nf=1 m=1
XMNR sap san VSS PW sky130_fd_pr__nfet_01v8_lvt L={lln} W={wln} nf=1 m=1
XMINP dl INP vlat NW sky130_fd_pr__pfet_01v8_lvt L={lin} W={win} nf=1 m=1
XMINN dr INN vlat NW sky130_fd_pr__pfet_01v8_lvt L={lin} W={win} nf=1 m=1
XMSWL san wl dl NW sky130_fd_pr__pfet_01v8_lvt L={lsw} W={wsw} nf=1 m=1
XMSWR sap wr dr NW sky130_fd_pr__pfet_01v8_lvt L={lsw} W={wsw} nf=1 m=1
XMRL san clkg VSS VSS sky130_fd_pr__nfet_01v8_lvt L={lr} W={wr} nf=1 m=1
XMRR sap clkg VSS VSS sky130_fd_pr__nfet_01v8_lvt L={lr} W={wr} nf=1 m=1
XMEQ dl clkg dr VSS sky130_fd_pr__nfet_01v8_lvt L={leq} W={weq} nf=1 m=1
XMWLP wl sap_mid VDD VDD sky130_fd_pr__pfet_01v8_lvt L={lwp} W={wwp} nf=1 m=1
XMWLN wl sap_mid VSS VSS sky130_fd_pr__nfet_01v8_lvt L={lwn} W={wwn} nf=1 m=1
XMWRP wr san_mid VDD VDD sky130_fd_pr__pfet_01v8_lvt L={lwp} W={wwp} nf=1 m=1
XMWRN wr san_mid VSS VSS sky130_fd_pr__nfet_01v8_lvt L={lwn} W={wwn} nf=1 m=1
.ends

* ------------------------------------------------------------------
* Window core with both switches open in precharge
* ------------------------------------------------------------------
*
* MWL and MWR become NAND gates of the buffer tap and CLK, so wl and wr are
* high while CLK is low and both switches cut dl and dr off the latch nodes.
* The reset devices then clear only the latch nodes, and dl, dr and vlat are
* left to MEQ and to the pair.

.subckt window_core_gated CLK clkg INP INN san sap san_mid sap_mid vlat dl dr VDD VSS NW PW
+ wclk=1 lclk=0.5 wlp=0.42 llp=1 wln=2 lln=0.5 win=8 lin=0.35 wr=1 lr=0.5
+ wsw=2 lsw=0.35 wwp=0.42 lwp=0.5 wwn=0.42 lwn=0.5 weq=1 leq=0.5
+ wgp=0.42 lgp=0.5 wgn=0.42 lgn=0.5
XMCLK vlat clkg VDD VDD sky130_fd_pr__pfet_01v8_lvt L={lclk} W={wclk} nf=1 m=1
XMPL san sap vlat NW sky130_fd_pr__pfet_01v8_lvt L={llp} W={wlp} nf=1 m=1
XMPR sap san vlat NW sky130_fd_pr__pfet_01v8_lvt L={llp} W={wlp} nf=1 m=1
XMNL san sap VSS PW sky130_fd_pr__nfet_01v8_lvt L={lln} W={wln} nf=1 m=1
XMNR sap san VSS PW sky130_fd_pr__nfet_01v8_lvt L={lln} W={wln} nf=1 m=1
XMINP dl INP vlat NW sky130_fd_pr__pfet_01v8_lvt L={lin} W={win} nf=1 m=1
XMINN dr INN vlat NW sky130_fd_pr__pfet_01v8_lvt L={lin} W={win} nf=1 m=1
XMSWL san wl dl NW sky130_fd_pr__pfet_01v8_lvt L={lsw} W={wsw} nf=1 m=1
XMSWR sap wr dr NW sky130_fd_pr__pfet_01v8_lvt L={lsw} W={wsw} nf=1 m=1
XMRL san clkg VSS VSS sky130_fd_pr__nfet_01v8_lvt L={lr} W={wr} nf=1 m=1
XMRR sap clkg VSS VSS sky130_fd_pr__nfet_01v8_lvt L={lr} W={wr} nf=1 m=1
XMEQ dl clkg dr VSS sky130_fd_pr__nfet_01v8_lvt L={leq} W={weq} nf=1 m=1

* switch gates
XMWLP wl sap_mid VDD VDD sky130_fd_pr__pfet_01v8_lvt L={lwp} W={wwp} nf=1 m=1
XMWLC wl CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt L={lgp} W={wgp} nf=1 m=1
XMWLN wl sap_mid wls VSS sky130_fd_pr__nfet_01v8_lvt L={lwn} W={wwn} nf=1 m=1
XMWLS wls CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt L={lgn} W={wgn} nf=1 m=1
XMWRP wr san_mid VDD VDD sky130_fd_pr__pfet_01v8_lvt L={lwp} W={wwp} nf=1 m=1
XMWRC wr CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt L={lgp} W={wgp} nf=1 m=1
XMWRN wr san_mid wrs VSS sky130_fd_pr__nfet_01v8_lvt L={lwn} W={wwn} nf=1 m=1
XMWRS wrs CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt L={lgn} W={wgn} nf=1 m=1
.ends
