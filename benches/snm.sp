SNM bench: read and hold butterflies and noise-source loops of wiscell_bitcell

* No KLU: it slows these small DC sweeps of two bitcells

* Sweep steps
.param curve_step=1m
.param loop_step=5m
.csparam curve_stepv={curve_step}
.csparam loop_stepv={loop_step}
.csparam supply={vdd}

vdd vdd 0 {vdd}
vss vss 0 0
vwl wl 0 0
vbl bl 0 {vdd}

xa bl bl wl vdd vss wiscell_bitcell
xb bl bl wl vdd vss wiscell_bitcell

* Force Q of copy A
vqa xa.q 0 dc 0
* Force QB of copy B to vnb plus the gain times QB(A), the gain 0 for the butterfly and 1 for the loop
eqb xb.qb nb xa.qb 0 0
vnb nb 0 dc {vdd}

.nodeset v(xa.qb)={vdd} v(xb.q)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
option reltol=1e-5 vntol=1e-8

* Make the search's vectors in the constant plot, so that every analysis sees them
let low = -0.05
let high = supply + 0.05
let lo = 0
let hi = 0
let mid = 0
let edge = 0
let vn = 0
let xlow = 0
let xhigh = 0

* Start in hold with Q(A) low and QB(B) high
op
wrdata start.txt v(xa.q) v(xa.qb) v(xb.q) v(xb.qb) v(vdd)

foreach wordline 0 1
  if $wordline > 0
    set mode = read
    alter vwl dc = $&supply
  else
    set mode = hold
    alter vwl dc = 0
  end

  * Method 1: the two curves of the butterfly
  alter @eqb[gain] = 0
  alter vqa dc = 0
  dc vqa $&low $&high $&curve_stepv
  wrdata {$mode}_a.txt v(xa.q) v(xa.qb)
  alter vqa dc = 0
  dc vnb $&low $&high $&curve_stepv
  wrdata {$mode}_b.txt v(xb.q) v(xb.qb)

  * Method 2: the noise-source loop, each sign of vn
  alter @eqb[gain] = 1
  foreach polarity 1 -1
    if $polarity > 0
      set lobe = plus
    else
      set lobe = minus
    end
    let lo = 0
    let hi = supply / 2
    while hi - lo > 1m
      let mid = (lo + hi) / 2
      let vn = $polarity * mid
      let xlow = low - mid
      let xhigh = high + mid
      alter vnb dc = $&vn
      dc vqa $&xlow $&xhigh $&loop_stepv
      let residual = v(xb.q) - vn - v(xa.q)
      let last = length(residual) - 1
      let before = last - 1
      let above = residual gt 0
      let flips = above[1,$&last] - above[0,$&before]
      let crossings = mean(abs(flips)) * last
      if crossings > 2
        let lo = mid
      else
        let hi = mid
      end
    end

    * Write the final bracket for the post script to recount
    foreach upper 0 1
      if $upper > 0
        set side = hi
        let edge = hi
      else
        set side = lo
        let edge = lo
      end
      let vn = $polarity * edge
      let xlow = low - edge
      let xhigh = high + edge
      alter vnb dc = $&vn
      dc vqa $&xlow $&xhigh $&loop_stepv
      let noise = v(xa.q) * 0 + vn
      let residual = v(xb.q) - vn - v(xa.q)
      wrdata loop_{$mode}_{$lobe}_{$side}.txt v(xa.q) residual noise
    end
  end
end
quit
.endc
.end
