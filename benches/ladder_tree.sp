Trim ladder tap tree check

.include $ROOT/cells/ladder.spice

* Select word, b0 is half and b5 is code4
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0

* Supply and divider
vsup vin 0 {vdd}
vout vout 0 1.2
xtop vout dtop 0 sky130_fd_pr__res_high_po w=1 l=163.4 $ 53.5 kohm top leg
xbottom dbot 0 0 sky130_fd_pr__res_high_po w=1 l=162.2 $ 53.1 kohm bottom leg
xdut vin 0 dtop dbot fb code4 code3 code2 code1 code0 half ladder

* Select bits
vhalf half 0 {vdd*b0}
vcode0 code0 0 {vdd*b1}
vcode1 code1 0 {vdd*b2}
vcode2 code2 0 {vdd*b3}
vcode3 code3 0 {vdd*b4}
vcode4 code4 0 {vdd*b5}

* Probe fb with a current source that carries no DC
iprobe 0 fb dc 0 ac 1

.control
set noaskquit
set fb_prev = -1
set r_worst = 0
set c_worst = 0
set drops = 0

* Step through all 64 selections, k = 2*code + half
let k = 0
while k < 64
  let bit0 = k - 2*floor(k/2)
  let bit1 = floor(k/2) - 2*floor(k/4)
  let bit2 = floor(k/4) - 2*floor(k/8)
  let bit3 = floor(k/8) - 2*floor(k/16)
  let bit4 = floor(k/16) - 2*floor(k/32)
  let bit5 = floor(k/32) - 2*floor(k/64)
  set sel = $&k
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  alterparam b5 = $&bit5
  reset

  * Count taps that fail to rise
  op
  let fb_now = v(fb)
  let fb_last = $fb_prev
  if fb_now <= fb_last
    let count = $drops + 1
    set drops = "$&count"
  end
  set fb_prev = "$&fb_now"
  set fb_$sel = "$&fb_now"

  * Take the tree resistance from the AC drop between fb and the tap
  if k = 0
    set tap = dbot
  else
    set tap = "xdut.t$sel"
  end
  ac lin 1 1k 1k
  let r_tree = real(v(fb) - v($tap))
  set r_now = "$&r_tree"
  let r_max = $r_worst
  if r_tree > r_max
    set r_worst = "$&r_tree"
  end

  * Take the capacitance at fb from the probe admittance
  ac lin 1 100k 100k
  let c_fb = imag(1/v(fb))/(2*pi*100e3)
  let c_max = $c_worst
  if c_fb > c_max
    set c_worst = "$&c_fb"
  end

  echo "selection $sel fb $fb_prev V tree $r_now ohm cap $&c_fb F"
  destroy all
  let k = k + 1
end

* Report the figures
let step = 100*($fb_32 - $fb_31)/$fb_31
let code_step = 100*($fb_32 - $fb_30)/$fb_30
let tree = $r_worst/1000
let cap = $c_worst*1e15
echo "fb_step_pct = $&step"
echo "fb_code_step_pct = $&code_step"
echo "fb_low_v = $fb_0"
echo "fb_high_v = $fb_63"
echo "tree_kohm = $&tree"
echo "fb_cap_ff = $&cap"
echo "nonmonotonic = $drops"
.endc

.end
