tanrx5 bank switch-node recovery after a code change
* ==============================================================================
* bank.sp  Switch-node recovery of the bank's MSB after a code step
* ==============================================================================

.include ../ip/bank.spice

.param t_rise = 2n
.param t_fall = 22n

* ---- supplies ----------------------------------------------------------------
Vvcc   vcc   0  {vdd}
Vvddl  vddl  0  {vddl}

* ---- tank --------------------------------------------------------------------
* 1.6 nH differential with the series R of a Q of 10 at 5.2 GHz
Ltp    vcc   lt_p   0.8n
Rtp    lt_p  tankp  2.61
Ltn    vcc   lt_n   0.8n
Rtn    lt_n  tankn  2.61
Xbank  tankp tankn b0 b1 b2 b3 0  bank

* ---- code --------------------------------------------------------------------
* b0 to b2 stay low. b3 rises and falls through a kit buffer with 100 ps edges.
Vb0    b0    0  0
Vb1    b1    0  0
Vb2    b2    0  0
Vstep  b3_src  0  pwl(0 0 {t_rise} 0 {t_rise + 100p} {vddl} {t_fall} {vddl} {t_fall + 100p} 0)
Xdrv   b3  b3_src  vddl  0  sg13g2_buf_2

.save v(b3) v(xbank.sa3) v(xbank.sb3)
.tran 5p 42n 0 10p

.control
run
let va = v(xbank.sa3)
let vb = v(xbank.sb3)

* ---- edge times at the bit's 50 % point --------------------------------------
let half = 0.5 * vecmax(v(b3))
meas tran t_on  when v(b3)=$&half rise=1
meas tran t_off when v(b3)=$&half fall=1
let at_on  = t_on + 9n
let at_off = t_off + 9n

* ---- offset 9 ns after each edge, worst node ---------------------------------
meas tran va_on  find va at=$&at_on
meas tran vb_on  find vb at=$&at_on
meas tran va_off find va at=$&at_off
meas tran vb_off find vb at=$&at_off
let offset = max(max(abs(va_on), abs(vb_on)), max(abs(va_off), abs(vb_off)))
let node_offset_mv = 1e3 * offset

* ---- last time either node is 1 mV or more from ground, after each edge ------
* The window of the rising edge closes 1 ns ahead of the falling edge, whose
* kick starts before its 50 % point.
let worst = max(abs(va), abs(vb))
let t = time
let n = length(t)
let settle_on = 0
let settle_off = 0
let k = 0
while k < n
  if worst[k] >= 1m
    if t[k] < t_off - 1n
      let settle_on = t[k] - t_on
    end
    if t[k] > t_off
      let settle_off = t[k] - t_off
    end
  end
  let k = k + 1
end
let settle_ns = 1e9 * max(settle_on, settle_off)

echo "node_offset_mv = $&node_offset_mv"
echo "settle_ns = $&settle_ns"
.endc

.end
