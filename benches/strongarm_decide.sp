StrongARM decisions on small and large inputs at three common modes
.include benches/lib/clocks.sp

Vdd vdd 0 {vdd}
Xclk vdd 0 chop ph1 ph1e ph2 ph2d dcp clockgen

* INPUTS
* A new differential level is set 100 ns into each cycle, so that each ph1
* fall sees one level: +-20, +-10, +-5 and +-50 mV at a common mode of 0.40 V,
* then +-20 mV at 0.30 V and at 0.50 V. Both sides are driven through 10 kOhm
* into 1.2 pF, the sum node's capacitance.
Vp sp 0 pwl(
+ 0 0.4100 {1*tck+100n} 0.4100 {1*tck+101n} 0.3900 {2*tck+100n} 0.3900 {2*tck+101n} 0.4050 {3*tck+100n} 0.4050
+ {3*tck+101n} 0.3950 {4*tck+100n} 0.3950 {4*tck+101n} 0.4025 {5*tck+100n} 0.4025 {5*tck+101n} 0.3975 {6*tck+100n} 0.3975
+ {6*tck+101n} 0.4250 {7*tck+100n} 0.4250 {7*tck+101n} 0.3750 {8*tck+100n} 0.3750 {8*tck+101n} 0.3100 {9*tck+100n} 0.3100
+ {9*tck+101n} 0.2900 {10*tck+100n} 0.2900 {10*tck+101n} 0.5100 {11*tck+100n} 0.5100 {11*tck+101n} 0.4900 {12*tck+100n} 0.4900)
Vn sn 0 pwl(
+ 0 0.3900 {1*tck+100n} 0.3900 {1*tck+101n} 0.4100 {2*tck+100n} 0.4100 {2*tck+101n} 0.3950 {3*tck+100n} 0.3950
+ {3*tck+101n} 0.4050 {4*tck+100n} 0.4050 {4*tck+101n} 0.3975 {5*tck+100n} 0.3975 {5*tck+101n} 0.4025 {6*tck+100n} 0.4025
+ {6*tck+101n} 0.3750 {7*tck+100n} 0.3750 {7*tck+101n} 0.4250 {8*tck+100n} 0.4250 {8*tck+101n} 0.2900 {9*tck+100n} 0.2900
+ {9*tck+101n} 0.3100 {10*tck+100n} 0.3100 {10*tck+101n} 0.4900 {11*tck+100n} 0.4900 {11*tck+101n} 0.5100 {12*tck+100n} 0.5100)
Rsp sp sump 10k
Rsn sn sumn 10k
XCsp sump 0 cap_cmim w=28.3u l=28.3u m=1
XCsn sumn 0 cap_cmim w=28.3u l=28.3u m=1

* HOLD
* rst is high over the first ph1 pulse and falls while ph1 is high, as int_reset does,
* so the first decision is the one at the first ph1 fall.
Vrst rst_i 0 pwl(0 {vdd} 250n {vdd} 250.1n 0)
Xbrst rst rst_i vdd 0 sg13g2_buf_2

* COMPARATOR AND LATCH AS IN THE MODULATOR
* run is high throughout, so the hold follows rst alone.
Xfree free rst vdd vdd 0 sg13g2_nor2b_1
Xheld held free vdd 0 sg13g2_inv_1
Xgcmp cmpclk ph1 held vdd 0 sg13g2_or2_2
Xcmp vdd 0 sump sumn cmpclk q qb strongarm
Xqhold q 0 free vdd 0 sg13g2_ebufn_2
Xlgate lgate ph1 ph2 vdd 0 sg13g2_nor2_1
Xlatch bit q lgate vdd 0 sg13g2_dlhq_1
Cw_q q 0 5f ; wire load estimate
Cbit bit 0 5f ; next gate

* Under the configuration's reltol of 1e-3 the latch sits near its balanced
* point for a few ns, and the integration error rather than the input decides
* inputs of 10 mV and less, so this deck runs tighter.
.option reltol=1e-5
.tran 1n {13*tck} 0 0.2n
.control
save v(bit) v(q) v(ph1) v(vdd)
run
let half = v(vdd)[0] / 2
let magnitude = vector(12)
compose magnitude values 20 20 10 10 5 5 50 50 20 20 20 20

* Wrong decisions, counted apart for inputs of 20 mV and more and for the
* smaller ones. A bit that is not low while held counts as a wrong decision.
let errors = 0
meas tran held find v(bit) at=150n
if held gt half
  let errors = errors + 1
end
let errors_fine = 0
let k = 0
while k < 12
  let expect = 1 - 2 * (k - 2 * floor(k / 2))
  let t_read = (k + 1) * 390.625e-9 + 150e-9
  meas tran bitv find v(bit) at=$&t_read
  let got = 2 * (bitv gt half) - 1
  if got ne expect
    if magnitude[k] ge 20
      let errors = errors + 1
    else
      let errors_fine = errors_fine + 1
    end
  end
  let k = k + 1
end
echo "errors = $&errors"
echo "errors_fine = $&errors_fine"
.endc
.end
