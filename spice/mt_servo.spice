* ----------------------------------------------------------------------------
* mt_servo.spice         DC-offset servo integrator with its CMFB
* ----------------------------------------------------------------------------

.subckt mt_servo vdd vss vinp vinn injp injn rst vcm vbn vbp ota_op ota_on int_op int_on cmc_drv cmc_in

* amplifier
xota  vdd vss sump sumn ota_op ota_on cmc_in vbn vbp mt_ota

* common-mode loop
xcmfb vdd vss ota_op ota_on vcm cmc_drv vbn vbp mt_cmfb

* integrator passives, reset and filter
xinteg vdd vss vinp vinn sump sumn int_op int_on injp injn rst mt_integ

.ends mt_servo
