lansi test mode: ITEST read by a tester after a freeze at stage 1

.param iin=4u
.csparam current={iin}
.csparam half={vddd/2}
.csparam halfa={vdd/2}

.include benches/harness.sp

* photodiode
ipd iin 0 {iin}

* tester: pin held at 0.6 V through its source resistance
vtester tester 0 0.6
rtester tester itest 1k

* bootstrap capacitors start empty
* A plate pair drained in a long freeze or reset must be recharged by the discarded
* conversion before the test conversion samples, so the run starts from that state.
* Only the top plates are set. The bottom plates sit at VSS while the switches are
* open, and setting both stops the operating point at ss_cold.
.ic v(xdut.xmema.ta)=0 v(xdut.xmema.tb)=0 v(xdut.xmemb.ta)=0 v(xdut.xmemb.tb)=0

* TEST rises during the first conversion, so the freeze comes near 5.1 us
* TSTAGE = 1
vtest test_in 0 pwl(0 {vddd} 399.5n {vddd} 400.5n 0)
vts2 ts2_in 0 {vddd}
vts1 ts1_in 0 {vddd}
vts0 ts0_in 0 0

.control
save v(test_en) i(vtester) v(xdut.xmema.ta) v(xdut.xmema.ba) v(xdut.xmema.tb) v(xdut.xmema.bb)
save @n.xdut.xmema.x42.nsg13_lv_pmos[ids] @n.xdut.xinput.xjs.nsg13_lv_nmos[ids] v(xdut.smpa)
tran 2n 105.4u

* memory A's bootstrap plates at the start and while the test conversion samples
meas tran tfreeze when v(test_en)=$&half rise=1
let tsample = tfreeze - 130n
let plate_s1 = v(xdut.xmema.ta) - v(xdut.xmema.ba)
let plate_s2 = v(xdut.xmema.tb) - v(xdut.xmema.bb)
meas tran boot_start find plate_s1 at=0
meas tran boot_s1 find plate_s1 at=$&tsample
meas tran boot_s2 find plate_s2 at=$&tsample
let freeze_us = 1e6 * tfreeze
echo "freeze_us = $&freeze_us"
echo "boot_start_v = $&boot_start"
echo "boot_s1_v = $&boot_s1"
echo "boot_s2_v = $&boot_s2"

* J, the current of the pin's sink while memory A samples, up to the opening of its switch at the
* freeze
meas tran topen when v(xdut.smpa)=$&halfa fall=last
let ts0 = topen - 6n
let ts1 = topen - 0.5n
meas tran sink avg @n.xdut.xinput.xjs.nsg13_lv_nmos[ids] from=$&ts0 to=$&ts1

* readings, each averaged over the clock period that ends at its time after the freeze
* ITEST is the current that the tester sources into the pin, -i(vtester). X42 is Mm of the
* extracted si_memory and xjs the lower device of the pin's J sink (the post script checks both),
* and the held stage current is Mm's current less J.
echo "# after_freeze_s iin_A itest_A held_A" > testmode.dat
let offsets = vector(8)
let offsets[0] = 0.5u
let offsets[1] = 1u
let offsets[2] = 2u
let offsets[3] = 5u
let offsets[4] = 10u
let offsets[5] = 20u
let offsets[6] = 50u
let offsets[7] = 100u
let n = 0
while n < 8
  let offset = offsets[n]
  let tstart = tfreeze + offset - 250n
  let tend = tfreeze + offset
  meas tran pin avg i(vtester) from=$&tstart to=$&tend
  meas tran memory avg @n.xdut.xmema.x42.nsg13_lv_pmos[ids] from=$&tstart to=$&tend
  let itest = -pin
  let held = memory - sink
  echo "$&offset $&current $&itest $&held" >> testmode.dat
  let n = n + 1
end
.endc

.end
