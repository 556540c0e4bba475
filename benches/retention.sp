Retention bench: lowest supply at which wiscell_bitcell still holds its state

* No KLU: it gains nothing on these small DC sweeps of two bitcells

.param sweep_points=300
.csparam sweep_pointsv={sweep_points}
.csparam supply={vdd}

vdd vdd 0 {vdd}
vss vss 0 0
vwl wl 0 0

* Two copies in hold, their bit-lines on the supply that the search moves
xa vdd vdd wl vdd vss wiscell_bitcell
xb vdd vdd wl vdd vss wiscell_bitcell

* Force Q of copy A
vqa xa.q 0 dc 0
* Force QB of copy B to vnb plus the gain times QB(A), the gain 0 until the loop closes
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
let lo = 0
let hi = supply
let mid = 0
let edge = 0
let xlow = 0
let xhigh = 0
let step = 0

* Start at the full supply with Q(A) low and QB(B) high
op
wrdata start.txt v(xa.q) v(xa.qb) v(xb.q) v(xb.qb) v(vdd)

* Close the loop
alter @eqb[gain] = 1
alter vnb dc = 0

while hi - lo > 1m
  let mid = (lo + hi) / 2
  let xlow = -0.05
  let xhigh = mid + 0.05
  let step = (xhigh - xlow) / sweep_pointsv
  alter vdd dc = $&mid
  dc vqa $&xlow $&xhigh $&step
  let residual = v(xb.q) - v(xa.q)
  let last = length(residual) - 1
  let before = last - 1
  let above = residual gt 0
  let flips = above[1,$&last] - above[0,$&before]
  let crossings = mean(abs(flips)) * last
  if crossings > 2
    let hi = mid
  else
    let lo = mid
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
  let xlow = -0.05
  let xhigh = edge + 0.05
  let step = (xhigh - xlow) / sweep_pointsv
  alter vdd dc = $&edge
  dc vqa $&xlow $&xhigh $&step
  let residual = v(xb.q) - v(xa.q)
  wrdata retention_{$side}.txt v(xa.q) residual v(vdd)
end
quit
.endc
.end
