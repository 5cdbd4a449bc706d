bluquad loop: phase margin of each ota, differential and common mode, with the clock held in each phase
.include benches/held_fixture.spice

* Middlebrook double injection, one source active at a time:
* Tv = -v(y)/v(x), Ti = -i(y to x)/i(into x), T = (Tv Ti - 1)/(Tv + Ti + 2)
.control
set wr_singlescale
set wr_vecnames
foreach phase 1 2
  foreach int 1 2
    set copy = xph{$phase}

    * differential loop, +0.5 and -0.5 on the two sides
    alter v.{$copy}.vdp{$int} acmag = 0.5
    alter v.{$copy}.vdn{$int} acmag = -0.5
    ac dec 50 1k 10g
    let tv = -(v(vgp{$int}_ph{$phase}) - v(vgn{$int}_ph{$phase}))/(v({$copy}.og{$int}p) - v({$copy}.og{$int}n))
    set vplot = $curplot
    alter v.{$copy}.vdp{$int} acmag = 0
    alter v.{$copy}.vdn{$int} acmag = 0
    alter i.{$copy}.idp{$int} acmag = 0.5
    alter i.{$copy}.idn{$int} acmag = -0.5
    ac dec 50 1k 10g
    let iy = i(v.{$copy}.vdp{$int}) - i(v.{$copy}.vdn{$int})
    let ti = -iy/(iy + 1)
    let tv = {$vplot}.tv
    let t = (tv*ti - 1)/(tv + ti + 2)
    wrdata t_int{$int}_ph{$phase}.txt t
    alter i.{$copy}.idp{$int} acmag = 0
    alter i.{$copy}.idn{$int} acmag = 0
    destroy all

    * common-mode loop
    alter v.{$copy}.vcp{$int} acmag = 1
    ac dec 50 1k 10g
    let tv = -v(cmc{$int}_ph{$phase})/v({$copy}.oc{$int})
    set vplot = $curplot
    alter v.{$copy}.vcp{$int} acmag = 0
    alter i.{$copy}.icp{$int} acmag = 1
    ac dec 50 1k 10g
    let iy = i(v.{$copy}.vcp{$int})
    let ti = -iy/(iy + 1)
    let tv = {$vplot}.tv
    let t = (tv*ti - 1)/(tv + ti + 2)
    wrdata tcm_int{$int}_ph{$phase}.txt t
    alter i.{$copy}.icp{$int} acmag = 0
    destroy all
  end
end
.endc
.end
