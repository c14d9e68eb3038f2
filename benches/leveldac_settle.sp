* loira_leveldac settling of stage 1 after the code steps from 15 to 16 and back
.include cells/loira_leveldac.spice

* SUPPLIES
vsupply25 vcc25 0 {vcc25}
vsupply15 vcc15 0 {vcc15}

* CODE STEPS
* code 15 until 1 ns, 16 until 3 ns, then 15 again, with 20 ps edges
vbit4 l4 0 pwl(0 0 1n 0 1.02n {vdd} 3n {vdd} 3.02n 0)
vbit3 l3 0 pwl(0 {vdd} 1n {vdd} 1.02n 0 3n 0 3.02n {vdd})
vbit2 l2 0 pwl(0 {vdd} 1n {vdd} 1.02n 0 3n 0 3.02n {vdd})
vbit1 l1 0 pwl(0 {vdd} 1n {vdd} 1.02n 0 3n 0 3.02n {vdd})
vbit0 l0 0 pwl(0 {vdd} 1n {vdd} 1.02n 0 3n 0 3.02n {vdd})

* CHAIN
xbias core det dac level span vcc15 0 loira_bias
vcore core 0 0.8
vdet det 0 0.8
vdac dac 0 0.6
xlevel l4 l3 l2 l1 l0 level vlevel vcc15 0 loira_leveldac
ccore in 0 22f
xamplifier in dump vlevel out vcc25 vcc15 0 loira_pa
rload out 0 50

.control
set num_threads=1
save @q.xamplifier.xq1.qnpn13g2[ic]
tran 2p 5n 0 2p
linearize @q.xamplifier.xq1.qnpn13g2[ic]
let current = @q.xamplifier.xq1.qnpn13g2[ic]

* LAST TIME OUTSIDE 0.1% OF THE FINAL VALUE
* each step is judged against the mean of its last 100 ps
let up_final = mean(current[1400,1499])
let down_final = mean(current[2450,2499])
let up_settle = 0
let down_settle = 0
let index = 510
while index < 1500
  if abs(current[index] - up_final) > 1e-3*up_final
    let up_settle = time[index] - 1.01e-9
  end
  let index = index + 1
end
let index = 1510
while index < 2500
  if abs(current[index] - down_final) > 1e-3*down_final
    let down_settle = time[index] - 3.01e-9
  end
  let index = index + 1
end
let settle_up_ns = up_settle*1e9
let settle_down_ns = down_settle*1e9
let stage1_code15_ma = mean(current[400,499])*1e3
let stage1_code16_ma = up_final*1e3
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"
echo "stage1_code15_ma = $&stage1_code15_ma"
echo "stage1_code16_ma = $&stage1_code16_ma"
.endc
.end
