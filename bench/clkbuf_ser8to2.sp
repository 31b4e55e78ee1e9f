clkbuf and ser8to2 on transistors
.include header.spice
.include cells.spice
.include levels.spice

* SUPPLIES
* Each block has its own source so that its energy can be read from its current. The supplies
* ramp up from zero, because at ff the operating point of the latch loops does not converge.
Vclk vdd_clk 0 PWL(0 0 50p {vdd})
Vser vdd_ser 0 PWL(0 0 50p {vdd})
Vbuf vdd_buf 0 PWL(0 0 50p {vdd})
Vload vdd_load 0 PWL(0 0 50p {vdd})

* BENCH CLOCKS
* 12 ps 20-80% edges are 20 ps ramps. Rising edges cross mid-swing together at 100 ps.
* The 50 ohm source resistors belong to the bench, so they are not scaled by rfac.
Vck8 ck8_src 0 PULSE(0 {vdd} 90p 20p 20p 42.5p 125p)
Vck4 ck4_src 0 PULSE(0 {vdd} 90p 20p 20p 105p 250p)
Vck2 ck2_src 0 PULSE(0 {vdd} 90p 20p 20p 230p 500p)
Rck8 ck8_src ck8_in 50
Rck4 ck4_src ck4_in 50
Rck2 ck2_src ck2_in 50

* DATA WORDS
* 96 bits of PRBS7 in 12 words, bit i of every word on di. The delay tdata puts every change about 40 ps
* after the ck2 rising edge at the clkbuf output.
.param tdata=155p
Vdata0 data0_src 0 PWL(0 0 1490p 0 1510p {vdd} 1990p {vdd} 2010p 0 2490p 0 2510p {vdd} 2990p {vdd} 3010p 0 4490p 0 4510p {vdd}) td={tdata}
Vdata1 data1_src 0 PWL(0 0 1490p 0 1510p {vdd} 1990p {vdd} 2010p 0 2490p 0 2510p {vdd} 3490p {vdd} 3510p 0 4490p 0 4510p {vdd}) td={tdata}
Vdata2 data2_src 0 PWL(0 0 990p 0 1010p {vdd} 3490p {vdd} 3510p 0 3990p 0 4010p {vdd} 4490p {vdd} 4510p 0) td={tdata}
Vdata3 data3_src 0 PWL(0 0 1490p 0 1510p {vdd} 1990p {vdd} 2010p 0 2990p 0 3010p {vdd} 3490p {vdd} 3510p 0 4490p 0 4510p {vdd} 5490p {vdd} 5510p 0) td={tdata}
Vdata4 data4_src 0 PWL(0 0 490p 0 510p {vdd} 1490p {vdd} 1510p 0 1990p 0 2010p {vdd} 3990p {vdd} 4010p 0 4490p 0 4510p {vdd} 5490p {vdd} 5510p 0) td={tdata}
Vdata5 data5_src 0 PWL(0 0 490p 0 510p {vdd} 990p {vdd} 1010p 0 1990p 0 2010p {vdd} 2490p {vdd} 2510p 0 2990p 0 3010p {vdd} 4490p {vdd} 4510p 0 4990p 0 5010p {vdd}) td={tdata}
Vdata6 data6_src 0 PWL(0 {vdd} 490p {vdd} 510p 0 1490p 0 1510p {vdd} 1990p {vdd} 2010p 0 2490p 0 2510p {vdd} 2990p {vdd} 3010p 0 3490p 0 3510p {vdd} 3990p {vdd} 4010p 0 4490p 0 4510p {vdd}) td={tdata}
Vdata7 data7_src 0 PWL(0 0 2990p 0 3010p {vdd} 3490p {vdd} 3510p 0) td={tdata}
Rdata0 data0_src data0_in 50
Rdata1 data1_src data1_in 50
Rdata2 data2_src data2_in 50
Rdata3 data3_src data3_in 50
Rdata4 data4_src data4_in 50
Rdata5 data5_src data5_in 50
Rdata6 data6_src data6_in 50
Rdata7 data7_src data7_in 50
Xbuf0 0 vdd_buf data0_in d0 BUFx2_ASAP7_75t_R
Xbuf1 0 vdd_buf data1_in d1 BUFx2_ASAP7_75t_R
Xbuf2 0 vdd_buf data2_in d2 BUFx2_ASAP7_75t_R
Xbuf3 0 vdd_buf data3_in d3 BUFx2_ASAP7_75t_R
Xbuf4 0 vdd_buf data4_in d4 BUFx2_ASAP7_75t_R
Xbuf5 0 vdd_buf data5_in d5 BUFx2_ASAP7_75t_R
Xbuf6 0 vdd_buf data6_in d6 BUFx2_ASAP7_75t_R
Xbuf7 0 vdd_buf data7_in d7 BUFx2_ASAP7_75t_R

* DEVICES UNDER TEST
Xclkbuf ck8_in ck4_in ck2_in vdd_clk ck8 ck8b ck4 ck4b ck2 ck2b ck2_word vdd_clk 0 clkbuf
Xser d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4 ck4b even odd vdd_ser 0 ser8to2

* LOADS
* The 2:1 stage itself at zero weights loads ck8, ck8b, even and odd, so the ck8 pair is timed into
* the gates it drives in the lane.
Xload even odd ck8 ck8b 0 0 0 0 0 0 0 0 0 0 0 0 0 main mainb post postb vdd_load 0 ser2to1_pe
Xload_word ck2_word load_word vdd_load 0 inv np=4 nn=4

* WIRE LOADS
Cw_ck8 ck8 0 {cwire*cfac}
Cw_ck8b ck8b 0 {cwire*cfac}
Cw_ck4 ck4 0 {cwire*cfac}
Cw_ck4b ck4b 0 {cwire*cfac}
Cw_ck2 ck2 0 {cwire*cfac}
Cw_ck2b ck2b 0 {cwire*cfac}
Cw_ck2_word ck2_word 0 {cwire*cfac}
Cw_main main 0 {cwire*cfac}
Cw_mainb mainb 0 {cwire*cfac}
Cw_post post 0 {cwire*cfac}
Cw_postb postb 0 {cwire*cfac}
Cw_even even 0 {cwire*cfac}
Cw_odd odd 0 {cwire*cfac}
Cw_d0 d0 0 {cwire*cfac}
Cw_d1 d1 0 {cwire*cfac}
Cw_d2 d2 0 {cwire*cfac}
Cw_d3 d3 0 {cwire*cfac}
Cw_d4 d4 0 {cwire*cfac}
Cw_d5 d5 0 {cwire*cfac}
Cw_d6 d6 0 {cwire*cfac}
Cw_d7 d7 0 {cwire*cfac}

* The kit buffer carries 10 micro-ohm parasitic resistors. With the default abstol of 1 pA the
* Newton loop cannot meet its current test across them and every step takes about 20 iterations.
.option abstol=1e-11
.tran 0.5p 6.6n 0 1p

.control
set noaskquit
run
let end = time[length(time) - 1]
if end < 6.59n
  echo "simulation ended early"
end

* REFERENCE LEVELS AND PATTERN
meas tran supply find v(vdd_ser) at=1n
let half = supply/2
compose pattern values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0
let words = 12
let first_word = 1

* CLOCK EDGES AT THE CLKBUF OUTPUT
* Edges are counted from 80 ps, after the supply ramp and before the first bench edge. At ss and
* -40 C the buffer outputs ride up with the ramping supply, and ck8 touches mid-swing near 50 ps.
let settle = 80p
let ck8_rise = vector(60)
let ck2_rise = vector(16)
let k = 1
while k <= 52
  let edge = 0
  meas tran edge when v(ck8)=$&half td=$&settle rise=$&k
  let ck8_rise[k] = edge
  let k = k + 1
end
let k = 1
while k <= 13
  let edge = 0
  meas tran edge when v(ck2)=$&half td=$&settle rise=$&k
  let ck2_rise[k] = edge
  let k = k + 1
end

* CK4 TO CK8 SKEW
* ck4 rises with every odd ck8 edge and falls with every even one. The pair skew is taken
* between ck8 and ck8b in both directions.
let skew_rise = 0
let skew_fall = 0
let skew_pair = 0
let k = 5
while k <= 48
  let start = ck8_rise[k] - 30p
  let edge = 0
  meas tran edge when v(ck4)=$&half td=$&start cross=1
  let skew = edge - ck8_rise[k]
  if k = 2*floor(k/2)
    if abs(skew) > abs(skew_fall)
      let skew_fall = skew
    end
  else
    if abs(skew) > abs(skew_rise)
      let skew_rise = skew
    end
  end
  let edge = 0
  meas tran edge when v(ck8b)=$&half td=$&start cross=1
  let skew = edge - ck8_rise[k]
  if abs(skew) > abs(skew_pair)
    let skew_pair = skew
  end
  let start = ck8_rise[k] + 32p
  let edge = 0
  meas tran edge when v(ck8)=$&half td=$&start cross=1
  let fall = edge
  let edge = 0
  meas tran edge when v(ck8b)=$&half td=$&start cross=1
  let skew = edge - fall
  if abs(skew) > abs(skew_pair)
    let skew_pair = skew
  end
  let k = k + 1
end

* DATA INPUT TIMING
let misses = 0
let data_min = 1
let data_max = -1
let n = first_word
while n < words
  let i = 0
  while i < 8
    if pattern[8*n + i] <> pattern[8*n - 8 + i]
      let start = ck2_rise[n + 1] - 20p
      let edge = 1
      meas tran edge when v(d$&i)=$&half td=$&start cross=1
      let delay = edge - ck2_rise[n + 1]
      if delay < data_min
        let data_min = delay
      end
      if delay > data_max
        let data_max = delay
      end
      if delay < 20p or delay > 60p
        let misses = misses + 1
        echo "input window miss: word $&n bit $&i"
      end
    end
    let i = i + 1
  end
  let n = n + 1
end

* OUTPUT BITS AND WINDOW
* Slot p of word n leaves after ck8 edge 4n+p+4. Every slot is sampled at its middle, and a
* change must cross mid-swing 5 to 45 ps after its ck8 edge with no second crossing in the slot.
let bits = 0
let errors = 0
let out_min = 1
let out_max = -1
let n = first_word
while n < words
  let p = 0
  while p < 4
    let k = 4*n + p + 4
    let start = ck8_rise[k] - 20p
    let stop = ck8_rise[k + 1] - 20p
    let middle = ck8_rise[k] + 90p
    let j = 2*p
    while j < 2*p + 2
      let want = pattern[8*n + j]
      if j = 2*p
        let previous = pattern[8*n + j - 2]
        if p = 0
          let previous = pattern[8*n - 2]
        end
        let level = -1
        meas tran level find v(even) at=$&middle
        let edge1 = 1
        let edge2 = 1
        meas tran edge1 when v(even)=$&half td=$&start cross=1
        meas tran edge2 when v(even)=$&half td=$&start cross=2
      else
        let previous = pattern[8*n + j - 2]
        if p = 0
          let previous = pattern[8*n - 1]
        end
        let level = -1
        meas tran level find v(odd) at=$&middle
        let edge1 = 1
        let edge2 = 1
        meas tran edge1 when v(odd)=$&half td=$&start cross=1
        meas tran edge2 when v(odd)=$&half td=$&start cross=2
      end
      let bits = bits + 1
      if abs(level - want*supply) > 0.2*supply
        let errors = errors + 1
        echo "wrong bit: word $&n bit $&j"
      end
      if want <> previous
        let delay = edge1 - ck8_rise[k]
        if delay < out_min
          let out_min = delay
        end
        if delay > out_max
          let out_max = delay
        end
        if delay < 5p or delay > 45p or edge2 < stop
          let misses = misses + 1
          echo "window miss: word $&n bit $&j"
        end
      else
        if edge1 < stop
          let misses = misses + 1
          echo "glitch: word $&n bit $&j"
        end
      end
      let j = j + 1
    end
    let p = p + 1
  end
  let n = n + 1
end

if abs(skew_rise) > 5p
  let misses = misses + 1
  echo "window miss: ck4 to ck8 skew"
end

* ENERGY
* Whole ck2 periods of the checked words, 8 bits of 62.5 ps each.
let from = ck2_rise[3]
let to = ck2_rise[12]
meas tran current_clk avg i(vclk) from=$&from to=$&to
meas tran current_ser avg i(vser) from=$&from to=$&to
meas tran current_buf avg i(vbuf) from=$&from to=$&to
let energy_clk = -current_clk*supply*62.5p
let energy_ser = -current_ser*supply*62.5p
let energy_buf = -current_buf*supply*62.5p

* FIGURES
let value = skew_rise*1e12
echo "ck4_ck8_skew_ps = $&value"
let value = skew_fall*1e12
echo "ck4_fall_ck8_skew_ps = $&value"
let value = skew_pair*1e12
echo "ck8_pair_skew_ps = $&value"
let value = data_min*1e12
echo "data_delay_min_ps = $&value"
let value = data_max*1e12
echo "data_delay_max_ps = $&value"
let value = out_min*1e12
echo "out_delay_min_ps = $&value"
let value = out_max*1e12
echo "out_delay_max_ps = $&value"
let value = energy_clk*1e15
echo "clkbuf_fj_per_bit = $&value"
let value = energy_ser*1e15
echo "ser8to2_fj_per_bit = $&value"
let value = energy_buf*1e15
echo "bufx2_fj_per_bit = $&value"
echo "bits_checked = $&bits"
echo "bit_errors = $&errors"
echo "window_misses = $&misses"
.endc
.end
