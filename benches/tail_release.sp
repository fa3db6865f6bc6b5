tail release into the pair under the macro's conditions
* =============================================================================
* tail_release.sp
* Release settling of the tail current into the pair, every code[5:3]
* =============================================================================

.include $ROOT/benches/tail_drive.sp

.control
set num_threads=1
save vtail#branch vla#branch vlb#branch pd tail

* Release into the pair at each code[5:3]. The time runs from pd crossing
* VDD/2 to the last time the pair's current rises through 90% of its final
* value, and the overshoot is its peak over the final value. When the boost
* ends, 25 to 46 ns after the release across the corners, the current steps up
* by 14 to 21% and decays over some 50 ns, so the final value is the mean over
* 130 to 150 ns, and the mean over 110 to 130 ns must agree with it within
* 0.5% (tail_final_drift), or the current has not settled and the figures are
* marked failed. A failed measure keeps its old value, so each one is preset
* to -1 and a negative figure marks a failure. The release runs first, on the
* deck's own parameters (load=1, pd0=VDD, iref0=0).
let setting = 0
repeat 8
  let b3 = setting - 2*floor(setting/2)
  let b4 = floor(setting/2) - 2*floor(setting/4)
  let b5 = floor(setting/4)
  alterparam bit3 = $&b3
  alterparam bit4 = $&b4
  alterparam bit5 = $&b5
  reset
  tran 100p 150n
  let ipair = i(vla) + i(vlb)
  let half = v(pd)[0]/2
  let released = -1
  let early = -1
  let settled = -1
  let rise = -1
  let peak = -1
  meas tran released when v(pd)=half fall=1 > /dev/null
  meas tran early avg ipair from=110n to=130n > /dev/null
  meas tran settled avg ipair from=130n to=150n > /dev/null
  meas tran peak max ipair from=0 to=150n > /dev/null
  let target = 0.9*settled
  meas tran rise when ipair=target cross=last > /dev/null
  let drift = abs(early - settled)/settled
  let t_ns = (rise - released)*1e9
  let over = peak/settled
  if rise < 0 | released < 0 | settled <= 0 | early <= 0 | peak < 0 | drift > 0.005
    let t_ns = -1
    let over = -1
  end
  echo "tail_settle_ns = $&t_ns"
  echo "tail_overshoot = $&over"
  echo "tail_final_drift = $&drift"
  let setting = setting + 1
end
.endc
.end
