* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vground vss 0 0
iref_source vdd iref 50u
vtune_source tune_drive vss 0.9
rtune tune_drive vtune 10k

* TRIM CODE 32
vtrim0 trim0_drive vss 0
vtrim1 trim1_drive vss 0
vtrim2 trim2_drive vss 0
vtrim3 trim3_drive vss 0
vtrim4 trim4_drive vss 0
vtrim5 trim5_drive vss {vdd}
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k
rtrim3 trim3_drive trim3 1k
rtrim4 trim4_drive trim4 1k
rtrim5 trim5_drive trim5 1k

* PAD AND IF LOADS
cpad rf_in vss 200f
cload_ip if_ip vss 1p
cload_in if_in vss 1p
cload_qp if_qp vss 1p
cload_qn if_qn vss 1p

xdut vdd vss rf_in vtune iref en trim0 trim1 trim2 trim3 trim4 trim5 if_ip if_in if_qp if_qn astriq_rx

* ONE-SHOT STARTING GUESS
* The settling one-shot's outputs are low and high in both power-down and operation, and a guess on
* them keeps the operating point solve from turning the bank switches on and overflowing a varactor.
.nodeset v(xdut.xcore.pulse)=0 v(xdut.xcore.bypass)=0 v(xdut.xcore.bypass_n)={vdd}
