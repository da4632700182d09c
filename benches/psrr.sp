* busdrv supply rejection: unity-gain follower, AC on VDD and then on VSS

* SUPPLIES AND REFERENCE
* VSS is a rail of its own, so that it can carry the ripple; VSSO and VSSI
* join it, and the input, the load's return and ground stay still
vdd vdd 0 dc {vdd} ac 1
vss vss 0 dc 0 ac 0
ibias vdd ibias 5u
vvddo vdd vddo 0
vvsso vsso vss 0
vvssi vssi vss 0

* FOLLOWER WITH THE SPECIFICATION'S LOAD
vinp inp 0 0.9
vreturn return 0 0.9
rload out return 10k
cload out return 5p
vs so si 0
xdut vdd vss inp out out ibias vddo vsso vssi so si busdrv

* The follower's gain from its input is 1, so the rejection is the inverse
* of the gain from the rail to OUT
.control
ac dec 20 10 10meg
meas ac vdd100k find vdb(out) at=100k
meas ac vdd1m find vdb(out) at=1meg
let vdd_100k_db = -vdd100k
let vdd_1m_db = -vdd1m
print vdd_100k_db vdd_1m_db
alter @vdd[acmag] = 0
alter @vss[acmag] = 1
ac dec 20 10 10meg
meas ac vss100k find vdb(out) at=100k
let vss_100k_db = -vss100k
print vss_100k_db
.endc
.end
