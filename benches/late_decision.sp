* late_decision: stage 1 deciding 650 ns after hold and just before the strobe, each side of the 7/8 transition
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../build/cells/refbank.spice
.include ../build/cells/copier.spice
.include ../build/cells/stage_p.spice
.include ../build/cells/bitlatch.spice
.include ../spice/pixel_adc.spice
.include harness.spice

.param vdd=1.2
.option method=gear reltol=1e-4 noopiter rshunt=1e12
.csparam supply={vdd}
* only=K and every=N run the points K, K+N, K+2N ... of the loop alone (scripts/points.py)
.param only=-1
.csparam only={only}
.param every=1000
.csparam every={every}

vsupply vdd 0 {vdd}
ireference vdd iref 1u

* adc_ctrl strobes on the 20th clock edge after hold_sync rises, which is 21 clocks of
* 25 MHz after the first synchroniser flop takes the hit: 840 to 880 ns after the hit,
* and the latches close one clock later. The bench takes a hit just before a clock
* edge, the earliest strobe, as that leaves a late decision the least time to settle
* the later stages and reach the latches.
.param current=500n hold_at=100n strobe_at=940n
.csparam hold_at={hold_at}
.csparam strobe_at={strobe_at}
.include held_converter.spice

* end of a bisection run, at the strobe
vdeadline deadline 0 pwl(0 0 {strobe_at} 0 {strobe_at+1n} 1)

.control
shell rm -f levels.txt
let half = 0.5*supply

* Vectors made while a transient's plot is current are lost with it, so those
* that outlive a run are made here first.
let near = 0
let far = 0
let best = 0
let best_at = 0
let kept = 0
let kept_after = 0
let kept_timer = 0
let kept_late = 0
let slow = 0
let convert = 0
let found = 0
let late_near = 0
let late_far = 0
let late_found = 0
let levels = vector(11)

* Each side bisects its input on stage 1's own decision time, first for 650 ns after
* hold and then for the 40 ns before the strobe. A run that decides on its side
* before the window moves the input nearer 500 nA, and one that decides later, on
* the other side or not at all moves it away. A run stops at the decision or at the
* strobe, and a run that lands in the window goes on to the end. The second window
* starts from what the first one's runs showed of it.
* Near the threshold the decision time is not monotonic in the input (a run may
* hover undecided between two that decide), so a side may stop short of a window.
let side_index = -1
foreach side 1 -1
  let side_index = side_index + 1
  let near = 500n - $side * 6n
  let far = 500n + $side * 10n
  let late_near = near
  let late_far = far
  let late_found = 0
  let best = 0
  let best_at = 0
  let kept = 0
  let target_index = -1
  foreach target 650 820
    let target_index = target_index + 1
    let index = side_index + 2 * target_index
    if (only lt -0.5) + (abs(index % every - only) lt 0.5)
      let low = hold_at + ($target - 20) * 1n
      let high = hold_at + ($target + 20) * 1n
      let found = 0
      let step = 0

      * the second window starts from what the first one's runs showed of it
      if target_index gt 0.5
        let near = late_near
        let far = late_far
      end
      let steps = 9 - 3 * target_index
      while (step lt steps) * (found lt 0.5) * (abs(far - near) gt 2p)
        let amps = (near + far) / 2
        if (late_found gt 0) * (target_index gt 0.5)
          let amps = late_found
          let late_found = 0
        end

        * 'delete all' takes the saves with the stops, so they are given again
        delete all
        save v(col_p1) v(col_p2) v(col_p3) v(col_p4) v(col_n1) v(col_n2) v(col_n3) v(col_n4) v(col_s1) v(col_s2) v(col_s3)
        save xdut.done1 xdut.dp1 xdut.dn1 xdut.xstage1.late deadline
        alter @i.xfront.isignal[dc] = $&amps
        stop when v(xdut.done1) > $&half
        stop when v(deadline) > 0.5
        tran 5n 1000n

        let decided_at = 1
        meas tran decided_at when v(xdut.done1)=half rise=1
        let last = length(time) - 1
        let decided = decided_at lt strobe_at
        if $side gt 0
          let on_side = v(xdut.dp1)[last] gt half
        else
          let on_side = v(xdut.dn1)[last] gt half
        end
        let after_hold = (decided_at - hold_at) * 1e9

        * what the run shows of the window before the strobe
        if decided * on_side
          if decided_at lt strobe_at - 40n
            if $side * (late_far - amps) gt 0
              let late_far = amps
            end
          else
            let late_found = amps
          end
        else
          if $side * (amps - late_near) gt 0
            let late_near = amps
          end
        end

        if decided * on_side * (decided_at le high)
          echo "side $side, target $target: $&amps A decides on its side $&after_hold ns after hold"
          if decided_at gt best_at
            let best = amps
            let best_at = decided_at
          end
          if decided_at ge low
            let found = 1
          else
            let far = amps
          end
        else
          let near = amps
          if decided * on_side
            echo "side $side, target $target: $&amps A decides on its side $&after_hold ns after hold, past the window"
          else
            if decided
              echo "side $side, target $target: $&amps A decides on the other side $&after_hold ns after hold"
            else
              echo "side $side, target $target: $&amps A undecided at the strobe"
            end
          end
        end
        let step = step + 1
      end

      * The conversion kept is the run in the window, which goes on to the end, or else
      * the side's latest decision on its side, run again unless it was read already.
      let expected = 7.5 + $side / 2
      set expected = "$&expected"
      let convert = 0
      if found gt 0.5
        delete all
        resume
        let convert = 1
      else
        if best gt 0
          let short = (best_at - hold_at) * 1e9
          echo "side $side, target $target: decisions stop short, the latest $&short ns after hold at $&best A"
          if abs(best - kept) gt 1e-15
            delete all
            save v(col_p1) v(col_p2) v(col_p3) v(col_p4) v(col_n1) v(col_n2) v(col_n3) v(col_n4) v(col_s1) v(col_s2) v(col_s3)
            save xdut.done1 xdut.dp1 xdut.dn1 xdut.xstage1.late
            alter @i.xfront.isignal[dc] = $&best
            tran 5n 1000n
            let convert = 1
          end
        end
      end
      if convert gt 0.5
        let kept = best
        let decided_at = 1
        meas tran decided_at when v(xdut.done1)=half rise=1
        let timer_at = 1
        meas tran timer_at when v(xdut.xstage1.late)=half rise=1
        let last = length(time) - 1
        let slow = v(col_s1)[last] gt half
        let kept_after = (decided_at - hold_at) * 1e9
        let kept_timer = (timer_at - hold_at) * 1e9
        let kept_late = (decided_at gt timer_at) * (slow lt 0.5)

        * latched levels at the end of the run, decoded by scripts/decode.py
        let column = 0
        foreach line p1 p2 p3 p4 n1 n2 n3 n4 s1 s2 s3
          let levels[column] = v(col_$line)[last]
          let column = column + 1
        end
      end
      if best gt 0
        let point = kept / 62.5n
        set point = "$&point"
        echo "side $side, target $target: kept $&kept A, decision $&kept_after ns after hold, timer $&kept_timer ns, s1 $&slow"

        * A decision after the timer without its slow flag is no code error, so it fails the run.
        if kept_late gt 0.5
          echo "Error: side $side, target $target: stage 1 decided after its slow-flag timer and s1 is not latched"
        end
        echo levels $point $expected $&supply $&levels >> levels.txt

        * the next target starts from here
        let far = best
      else
        * no run decided on its side, so there is no conversion to read
        let point = 500n / 62.5n
        set point = "$&point"
        echo "side $side, target $target: no run decided on its side"
        echo missing $point $expected >> levels.txt
      end
    end
  end
end
.endc
.end
