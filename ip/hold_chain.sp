.include hold_stage.sp

.subckt hold_chain hold holdb0 holdb1 holdb2 holdb3 holdb4 holdb5 holdb6 holdb7 holdb8 holdb9 holdb10 holdb11 holdb12 holdb13 holdb14 holdb15 vdd vss

* STAGES
xs0 hold link0 holdb0 vdd vss hold_stage
xs1 link0 link1 holdb1 vdd vss hold_stage
xs2 link1 link2 holdb2 vdd vss hold_stage
xs3 link2 link3 holdb3 vdd vss hold_stage
xs4 link3 link4 holdb4 vdd vss hold_stage
xs5 link4 link5 holdb5 vdd vss hold_stage
xs6 link5 link6 holdb6 vdd vss hold_stage
xs7 link6 link7 holdb7 vdd vss hold_stage
xs8 link7 link8 holdb8 vdd vss hold_stage
xs9 link8 link9 holdb9 vdd vss hold_stage
xs10 link9 link10 holdb10 vdd vss hold_stage
xs11 link10 link11 holdb11 vdd vss hold_stage
xs12 link11 link12 holdb12 vdd vss hold_stage
xs13 link12 link13 holdb13 vdd vss hold_stage
xs14 link13 link14 holdb14 vdd vss hold_stage
xs15 link14 tail holdb15 vdd vss hold_stage

.ends hold_chain
