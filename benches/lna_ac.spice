ASTRIQ LNA input match and gain at 2.41 GHz
.include $ROOT/circuits/astriq_rx.spice

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vground vss 0 0
iref_source vdd iref 50u
vtune_source tune_drive vss 0.9
rtune tune_drive vtune 10k

* CONTROL PINS
ven en_drive vss {vdd}
ren en_drive en 1k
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

* RF SOURCE AND PAD
vsource source vss dc 0 ac 1
rsource source rf_in 50
cpad rf_in vss 200f

* IF LOADS
cload_ip if_ip vss 1p
cload_in if_in vss 1p
cload_qp if_qp vss 1p
cload_qn if_qn vss 1p

xdut vdd vss rf_in vtune iref en trim0 trim1 trim2 trim3 trim4 trim5 if_ip if_in if_qp if_qn astriq_rx

.control
ac lin 1 2.41e9 2.41e9
* The source is 1 V open circuit behind 50 ohm, so 2 v(rf_in) - 1 is the reflection
let s11_db = db(2*v(rf_in) - 1)
let gain_db = db(v(xdut.rf_tail)/v(rf_in))
print s11_db
print gain_db
.endc

.end
