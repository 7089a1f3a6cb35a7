DIV2 at 5.5 GHz from the taps, loaded by CML2CMOS and the counter's clock input
* Run by hand from the project root with a .spiceinit that loads the kit's bsimcmg.osdi. The lines below
* stand in for what signoff supplies, which drops them.
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include spice/kobring_bias.sp
.include spice/kobring_tap.sp
.include spice/kobring_div2.sp
.include spice/kobring_cml2cmos.sp
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15

* SUPPLIES
vsupply vdd 0 {vdd}
vpd pd 0 0

* RING NODES
* Trapezoids of 5/7 of vdd (30% edges) through the ring's 1 kOhm. This is above the ring's own swing,
* which the divider bench takes from the ring's operating point. The deck judges a fault in DIV2, and any
* drive that switches the taps shows it.
vr0 r0 0 pulse(0 {vdd*5/7} 0 54.545p 54.545p 36.364p 181.818p)
vr4 r4 0 pulse({vdd*5/7} 0 0 54.545p 54.545p 36.364p 181.818p)
rs0 r0 n0 1k
rs4 r4 n4 1k

* DIVIDER AND ITS LOAD
xbias pd nbias pbias icpref vdd 0 kobring_bias
xtap0 n0 n4 ckp vdd 0 kobring_tap
xtap4 n4 n0 ckn vdd 0 kobring_tap
xdiv ckp ckn outp outn nbias vdd 0 kobring_div2
xc2c outp outn cmos vdd 0 kobring_cml2cmos
* counter clock input: its first clock inverter and 1 fF for the clock gates behind it
nnck ckload cmos 0 0 nmos_lvt l=20n nfin=2
npck ckload cmos vdd vdd pmos_lvt l=20n nfin=2
cck ckload 0 1f
cwn0 n0 0 {cwire}
cwn4 n4 0 {cwire}
cwckp ckp 0 {cwire}
cwckn ckn 0 {cwire}
cwload ckload 0 {cwire}

* RUN
* From the operating point, as the divider bench, with 10 Gohm from every node to ground for the
* cold corners. The largest step is the bench's 1.5 ps. The run covers 4 settling cycles, the 40 checked
* cycles and a spare 2.
.options rshunt=1e10
.tran 1.5p 8.364n 0 1.5p

* DIVISION
* The output divides by two when its differential voltage toggles once per input period in step with the
* clock: a toggle first within one period after the 4 settling cycles, then exactly 40 toggles (20 output
* cycles) in the next 39.5 periods, the k-th within a quarter period of k periods after the first. A free-running
* pair slips off that grid, a stalled one gives too few toggles and one that follows the clock too many.
* A toggle is a pass through +-25 mV after a pass through the opposite level. The loop reads every time
* point and always ends with a number, so a faulty divider prints 0 rather than voiding the run.
.control
run
let d = v(outp) - v(outn)
let tin = 1/5.5e9
let start = 4*tin
let toggles = 40
let level = 0.025
let n = length(time)
let state = 0
let first = 0
let last = 0
let count = 0
let cross = 0
let slips = 0
let high = -10
let low = 10
let i = 1
while i < n
  let now = time[i]
  if now >= start and now < start + toggles*tin
    if d[i] > high
      let high = d[i]
    end
    if d[i] < low
      let low = d[i]
    end
  end
  let flip = 0
  if d[i] > level and state <= 0
    let flip = state
    let state = 1
    let cross = time[i-1] + (level - d[i-1])*(now - time[i-1])/(d[i] - d[i-1])
  end
  if d[i] < 0 - level and state >= 0
    let flip = state
    let state = -1
    let cross = time[i-1] + (0 - level - d[i-1])*(now - time[i-1])/(d[i] - d[i-1])
  end
  if flip ne 0 and cross >= start
    if count eq 0
      let first = cross
    end
    if cross < first + (toggles - 0.5)*tin
      if abs(cross - first - count*tin) > tin/4
        let slips = slips + 1
      end
      let last = cross
      let count = count + 1
    end
  end
  let i = i + 1
end
let divides = 0
if count eq toggles and slips eq 0 and first < start + tin
  let divides = 1
end
let period_ps = 0
if count > 1
  let period_ps = 2e12*(last - first)/(count - 1)
end
let swing_mv = 1e3*(high - low)
let cycles = toggles/2
echo "divides = $&divides"
echo "cycles = $&cycles"
echo "period_ps = $&period_ps"
echo "swing_mv = $&swing_mv"
.endc

.end
