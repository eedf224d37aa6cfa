* reference bank on its bench references, which come from a shared divider
vvrp vrp_source 0 1.2
vvrn vrn_source 0 0.4
vvrc vrc_source 0 0.8
rvrp vrp_source vrp 10k
rvrn vrn_source vrn 10k
rvrc vrc_source vrc 10k
vbankbias vdd ibank_source 0
ibank ibank_source ibank 10u
xbank vrp vrn vrc ibank refp refn vcm thh thl vdd 0 refbank
