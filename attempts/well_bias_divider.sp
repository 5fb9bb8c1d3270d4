* well bias divider: level and current of the wellbias attempts' divider
* ------------------------------------------------------------------
* well_bias_divider.sp   well bias divider alone at tt
* ------------------------------------------------------------------

* make well-bias-divider adds the kit's tt model library after the title line

vvdd vdd 0 0.6
XMBP vnw vnw vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 nf=1 m=1
XMBN vnw vnw 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=0.42 nf=1 m=1

.control
foreach temperature -40 27 85
  set temp = $temperature
  op
  echo "divider tt $temperature C: vnw = $&v(vnw) V, current = $&@vvdd[i] A"
end
.endc
.end
