* Fine switchable capacitor array (design/sca/sca_fine.sch, 5 bits): admittance of the tank port at every code.
* Thirty-two copies of the array, copy n at code n (bit k at VDD when set, else 0 V), each tank port
* driven by its own 1 V AC source Vn (DC 0 V: the cap blocks DC). Y(n) = -i(Vn):
* C = Im(Y)/w, Q = Im(Y)/Re(Y).  wc_tb / wsw_tb: the unit-cap side and unit switch width handed to
* every copy (src/twnotch/benches/sca.py passes the fine segment's instance values).
* Short: 2.22 GHz only; full: 1.8-2.6 GHz in 20 MHz steps (2.22 GHz is a point).
* Writes sca_ac.raw: i(v0) .. i(v31).
VDD vdd 0 dc {vdd}
V0 t0 0 dc 0 ac 1
X0 0 0 0 0 0 0 t0 sca_fine wc={wc_tb} wsw={wsw_tb}
V1 t1 0 dc 0 ac 1
X1 vdd 0 0 0 0 0 t1 sca_fine wc={wc_tb} wsw={wsw_tb}
V2 t2 0 dc 0 ac 1
X2 0 vdd 0 0 0 0 t2 sca_fine wc={wc_tb} wsw={wsw_tb}
V3 t3 0 dc 0 ac 1
X3 vdd vdd 0 0 0 0 t3 sca_fine wc={wc_tb} wsw={wsw_tb}
V4 t4 0 dc 0 ac 1
X4 0 0 vdd 0 0 0 t4 sca_fine wc={wc_tb} wsw={wsw_tb}
V5 t5 0 dc 0 ac 1
X5 vdd 0 vdd 0 0 0 t5 sca_fine wc={wc_tb} wsw={wsw_tb}
V6 t6 0 dc 0 ac 1
X6 0 vdd vdd 0 0 0 t6 sca_fine wc={wc_tb} wsw={wsw_tb}
V7 t7 0 dc 0 ac 1
X7 vdd vdd vdd 0 0 0 t7 sca_fine wc={wc_tb} wsw={wsw_tb}
V8 t8 0 dc 0 ac 1
X8 0 0 0 vdd 0 0 t8 sca_fine wc={wc_tb} wsw={wsw_tb}
V9 t9 0 dc 0 ac 1
X9 vdd 0 0 vdd 0 0 t9 sca_fine wc={wc_tb} wsw={wsw_tb}
V10 t10 0 dc 0 ac 1
X10 0 vdd 0 vdd 0 0 t10 sca_fine wc={wc_tb} wsw={wsw_tb}
V11 t11 0 dc 0 ac 1
X11 vdd vdd 0 vdd 0 0 t11 sca_fine wc={wc_tb} wsw={wsw_tb}
V12 t12 0 dc 0 ac 1
X12 0 0 vdd vdd 0 0 t12 sca_fine wc={wc_tb} wsw={wsw_tb}
V13 t13 0 dc 0 ac 1
X13 vdd 0 vdd vdd 0 0 t13 sca_fine wc={wc_tb} wsw={wsw_tb}
V14 t14 0 dc 0 ac 1
X14 0 vdd vdd vdd 0 0 t14 sca_fine wc={wc_tb} wsw={wsw_tb}
V15 t15 0 dc 0 ac 1
X15 vdd vdd vdd vdd 0 0 t15 sca_fine wc={wc_tb} wsw={wsw_tb}
V16 t16 0 dc 0 ac 1
X16 0 0 0 0 vdd 0 t16 sca_fine wc={wc_tb} wsw={wsw_tb}
V17 t17 0 dc 0 ac 1
X17 vdd 0 0 0 vdd 0 t17 sca_fine wc={wc_tb} wsw={wsw_tb}
V18 t18 0 dc 0 ac 1
X18 0 vdd 0 0 vdd 0 t18 sca_fine wc={wc_tb} wsw={wsw_tb}
V19 t19 0 dc 0 ac 1
X19 vdd vdd 0 0 vdd 0 t19 sca_fine wc={wc_tb} wsw={wsw_tb}
V20 t20 0 dc 0 ac 1
X20 0 0 vdd 0 vdd 0 t20 sca_fine wc={wc_tb} wsw={wsw_tb}
V21 t21 0 dc 0 ac 1
X21 vdd 0 vdd 0 vdd 0 t21 sca_fine wc={wc_tb} wsw={wsw_tb}
V22 t22 0 dc 0 ac 1
X22 0 vdd vdd 0 vdd 0 t22 sca_fine wc={wc_tb} wsw={wsw_tb}
V23 t23 0 dc 0 ac 1
X23 vdd vdd vdd 0 vdd 0 t23 sca_fine wc={wc_tb} wsw={wsw_tb}
V24 t24 0 dc 0 ac 1
X24 0 0 0 vdd vdd 0 t24 sca_fine wc={wc_tb} wsw={wsw_tb}
V25 t25 0 dc 0 ac 1
X25 vdd 0 0 vdd vdd 0 t25 sca_fine wc={wc_tb} wsw={wsw_tb}
V26 t26 0 dc 0 ac 1
X26 0 vdd 0 vdd vdd 0 t26 sca_fine wc={wc_tb} wsw={wsw_tb}
V27 t27 0 dc 0 ac 1
X27 vdd vdd 0 vdd vdd 0 t27 sca_fine wc={wc_tb} wsw={wsw_tb}
V28 t28 0 dc 0 ac 1
X28 0 0 vdd vdd vdd 0 t28 sca_fine wc={wc_tb} wsw={wsw_tb}
V29 t29 0 dc 0 ac 1
X29 vdd 0 vdd vdd vdd 0 t29 sca_fine wc={wc_tb} wsw={wsw_tb}
V30 t30 0 dc 0 ac 1
X30 0 vdd vdd vdd vdd 0 t30 sca_fine wc={wc_tb} wsw={wsw_tb}
V31 t31 0 dc 0 ac 1
X31 vdd vdd vdd vdd vdd 0 t31 sca_fine wc={wc_tb} wsw={wsw_tb}
.control
if $short = 1
  ac lin 1 2.22g 2.22g
else
  ac lin 41 1.8g 2.6g
end
write sca_ac.raw i(v0) i(v1) i(v2) i(v3) i(v4) i(v5) i(v6) i(v7) i(v8) i(v9) i(v10) i(v11) i(v12) i(v13) i(v14) i(v15) i(v16) i(v17) i(v18) i(v19) i(v20) i(v21) i(v22) i(v23) i(v24) i(v25) i(v26) i(v27) i(v28) i(v29) i(v30) i(v31)
.endc
