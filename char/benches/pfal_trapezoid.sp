* PFAL trapezoid: peak, residual and held values of kahv_pfal_inv_1 and kahv_pfal_and2_1

.option klu method=gear reltol=1e-4

* the cells without their output clamps
.subckt pfal_inv_unclamped A A_N PC Y Y_N VDD VSS
XMP0 Y Y_N PC VDD sg13_hv_pmos m=1 w=0.66u l=0.45u ng=1
XMP1 Y_N Y PC VDD sg13_hv_pmos m=1 w=0.66u l=0.45u ng=1
XMN0 Y Y_N VSS VSS sg13_hv_nmos m=1 w=0.3u l=0.45u ng=1
XMN1 Y_N Y VSS VSS sg13_hv_nmos m=1 w=0.3u l=0.45u ng=1
XMN2 PC A_N Y VSS sg13_hv_nmos m=1 w=0.3u l=0.45u ng=1
XMN3 PC A Y_N VSS sg13_hv_nmos m=1 w=0.3u l=0.45u ng=1
.ends

.subckt pfal_and2_unclamped A A_N B B_N PC Y Y_N VDD VSS
XMP0 Y Y_N PC VDD sg13_hv_pmos m=1 w=0.66u l=0.45u ng=1
XMP1 Y_N Y PC VDD sg13_hv_pmos m=1 w=0.66u l=0.45u ng=1
XMN0 Y Y_N VSS VSS sg13_hv_nmos m=1 w=0.3u l=0.45u ng=1
XMN1 Y_N Y VSS VSS sg13_hv_nmos m=1 w=0.3u l=0.45u ng=1
XMN2 PC A n1 VSS sg13_hv_nmos m=1 w=0.3u l=0.45u ng=1
XMN3 n1 B Y VSS sg13_hv_nmos m=1 w=0.3u l=0.45u ng=1
XMN4 PC A_N Y_N VSS sg13_hv_nmos m=1 w=0.3u l=0.45u ng=1
XMN5 PC B_N Y_N VSS sg13_hv_nmos m=1 w=0.3u l=0.45u ng=1
.ends

* the same load on both outputs
.subckt output_load Y Y_N c=10f
CY Y 0 {c}
CYN Y_N 0 {c}
.ends

* supplies and power clock
* These pulses only hold places. The .control section sets every source for
* each period T, so PC rises from T to 2T and again from 5T to 6T.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpc pc 0 pulse(0 {vdd} 5n 5n 5n 5n 20n)

* input rails, high in the first cycle, in the second or in both
* Each rail rises while PC waits, holds through PC's rise and falls in T/20
* from PC's peak, so a pair is (0,0) from just after the peak to the end of
* the wait.
Vfirst first 0 pulse(0 {vdd} 0 5n 0.25n 5n 1)
Vsecond second 0 pulse(0 {vdd} 20n 5n 0.25n 5n 1)
Bboth both 0 V = v(first) + v(second)

* inverter, A = 0 after A = 1 and A = 1 after A = 0
* Each output is wired to _hi when the measured cycle makes it 1, else to _lo.
Xinv_a0_10f first second pc inv_a0_10f_hi inv_a0_10f_lo vdd vss kahv_pfal_inv_1
Xinv_a0_10f_load inv_a0_10f_hi inv_a0_10f_lo output_load c=10f
Xinv_a0_50f first second pc inv_a0_50f_hi inv_a0_50f_lo vdd vss kahv_pfal_inv_1
Xinv_a0_50f_load inv_a0_50f_hi inv_a0_50f_lo output_load c=50f
Xinv_a1_10f second first pc inv_a1_10f_lo inv_a1_10f_hi vdd vss kahv_pfal_inv_1
Xinv_a1_10f_load inv_a1_10f_hi inv_a1_10f_lo output_load c=10f
Xinv_a1_50f second first pc inv_a1_50f_lo inv_a1_50f_hi vdd vss kahv_pfal_inv_1
Xinv_a1_50f_load inv_a1_50f_hi inv_a1_50f_lo output_load c=50f
Xinv_unclamped_a0_10f first second pc inv_unclamped_a0_10f_hi inv_unclamped_a0_10f_lo vdd vss pfal_inv_unclamped
Xinv_unclamped_a0_10f_load inv_unclamped_a0_10f_hi inv_unclamped_a0_10f_lo output_load c=10f
Xinv_unclamped_a0_50f first second pc inv_unclamped_a0_50f_hi inv_unclamped_a0_50f_lo vdd vss pfal_inv_unclamped
Xinv_unclamped_a0_50f_load inv_unclamped_a0_50f_hi inv_unclamped_a0_50f_lo output_load c=50f
Xinv_unclamped_a1_10f second first pc inv_unclamped_a1_10f_lo inv_unclamped_a1_10f_hi vdd vss pfal_inv_unclamped
Xinv_unclamped_a1_10f_load inv_unclamped_a1_10f_hi inv_unclamped_a1_10f_lo output_load c=10f
Xinv_unclamped_a1_50f second first pc inv_unclamped_a1_50f_lo inv_unclamped_a1_50f_hi vdd vss pfal_inv_unclamped
Xinv_unclamped_a1_50f_load inv_unclamped_a1_50f_hi inv_unclamped_a1_50f_lo output_load c=50f

* AND2, each 0 after (1,1) and (1,1) after (0,0)
Xand2_a0b0_10f first second first second pc and2_a0b0_10f_lo and2_a0b0_10f_hi vdd vss kahv_pfal_and2_1
Xand2_a0b0_10f_load and2_a0b0_10f_hi and2_a0b0_10f_lo output_load c=10f
Xand2_a0b0_50f first second first second pc and2_a0b0_50f_lo and2_a0b0_50f_hi vdd vss kahv_pfal_and2_1
Xand2_a0b0_50f_load and2_a0b0_50f_hi and2_a0b0_50f_lo output_load c=50f
Xand2_a0b1_10f first second both vss pc and2_a0b1_10f_lo and2_a0b1_10f_hi vdd vss kahv_pfal_and2_1
Xand2_a0b1_10f_load and2_a0b1_10f_hi and2_a0b1_10f_lo output_load c=10f
Xand2_a0b1_50f first second both vss pc and2_a0b1_50f_lo and2_a0b1_50f_hi vdd vss kahv_pfal_and2_1
Xand2_a0b1_50f_load and2_a0b1_50f_hi and2_a0b1_50f_lo output_load c=50f
Xand2_a1b0_10f both vss first second pc and2_a1b0_10f_lo and2_a1b0_10f_hi vdd vss kahv_pfal_and2_1
Xand2_a1b0_10f_load and2_a1b0_10f_hi and2_a1b0_10f_lo output_load c=10f
Xand2_a1b0_50f both vss first second pc and2_a1b0_50f_lo and2_a1b0_50f_hi vdd vss kahv_pfal_and2_1
Xand2_a1b0_50f_load and2_a1b0_50f_hi and2_a1b0_50f_lo output_load c=50f
Xand2_a1b1_10f second first second first pc and2_a1b1_10f_hi and2_a1b1_10f_lo vdd vss kahv_pfal_and2_1
Xand2_a1b1_10f_load and2_a1b1_10f_hi and2_a1b1_10f_lo output_load c=10f
Xand2_a1b1_50f second first second first pc and2_a1b1_50f_hi and2_a1b1_50f_lo vdd vss kahv_pfal_and2_1
Xand2_a1b1_50f_load and2_a1b1_50f_hi and2_a1b1_50f_lo output_load c=50f
Xand2_unclamped_a0b0_10f first second first second pc and2_unclamped_a0b0_10f_lo and2_unclamped_a0b0_10f_hi vdd vss pfal_and2_unclamped
Xand2_unclamped_a0b0_10f_load and2_unclamped_a0b0_10f_hi and2_unclamped_a0b0_10f_lo output_load c=10f
Xand2_unclamped_a0b0_50f first second first second pc and2_unclamped_a0b0_50f_lo and2_unclamped_a0b0_50f_hi vdd vss pfal_and2_unclamped
Xand2_unclamped_a0b0_50f_load and2_unclamped_a0b0_50f_hi and2_unclamped_a0b0_50f_lo output_load c=50f
Xand2_unclamped_a0b1_10f first second both vss pc and2_unclamped_a0b1_10f_lo and2_unclamped_a0b1_10f_hi vdd vss pfal_and2_unclamped
Xand2_unclamped_a0b1_10f_load and2_unclamped_a0b1_10f_hi and2_unclamped_a0b1_10f_lo output_load c=10f
Xand2_unclamped_a0b1_50f first second both vss pc and2_unclamped_a0b1_50f_lo and2_unclamped_a0b1_50f_hi vdd vss pfal_and2_unclamped
Xand2_unclamped_a0b1_50f_load and2_unclamped_a0b1_50f_hi and2_unclamped_a0b1_50f_lo output_load c=50f
Xand2_unclamped_a1b0_10f both vss first second pc and2_unclamped_a1b0_10f_lo and2_unclamped_a1b0_10f_hi vdd vss pfal_and2_unclamped
Xand2_unclamped_a1b0_10f_load and2_unclamped_a1b0_10f_hi and2_unclamped_a1b0_10f_lo output_load c=10f
Xand2_unclamped_a1b0_50f both vss first second pc and2_unclamped_a1b0_50f_lo and2_unclamped_a1b0_50f_hi vdd vss pfal_and2_unclamped
Xand2_unclamped_a1b0_50f_load and2_unclamped_a1b0_50f_hi and2_unclamped_a1b0_50f_lo output_load c=50f
Xand2_unclamped_a1b1_10f second first second first pc and2_unclamped_a1b1_10f_hi and2_unclamped_a1b1_10f_lo vdd vss pfal_and2_unclamped
Xand2_unclamped_a1b1_10f_load and2_unclamped_a1b1_10f_hi and2_unclamped_a1b1_10f_lo output_load c=10f
Xand2_unclamped_a1b1_50f second first second first pc and2_unclamped_a1b1_50f_hi and2_unclamped_a1b1_50f_lo vdd vss pfal_and2_unclamped
Xand2_unclamped_a1b1_50f_load and2_unclamped_a1b1_50f_hi and2_unclamped_a1b1_50f_lo output_load c=50f

.control
set num_threads=1

* sweep
* The shortest ramp is 9.35 ns rounded up, where the extracted AND2 at ss with
* 50 fF just reaches 90% of the peak by the end of PC's rise. A wrapper may set
* periods first to run other ramps, and waveforms to have each case written with wrdata.
if $?periods eq 0
  set periods = ( 10e-9 15e-9 25e-9 50e-9 )
end
set cases = ( inv_a0 inv_a1 inv_unclamped_a0 inv_unclamped_a1 )
set cases = ( $cases and2_a0b0 and2_a0b1 and2_a1b0 and2_a1b1 )
set cases = ( $cases and2_unclamped_a0b0 and2_unclamped_a0b1 and2_unclamped_a1b0 and2_unclamped_a1b1 )
set groups = ( inv inv inv_unclamped inv_unclamped )
set groups = ( $groups and2 and2 and2 and2 )
set groups = ( $groups and2_unclamped and2_unclamped and2_unclamped and2_unclamped )

* bookkeeping in the constant plot
* ngspice's let writes to a constant vector of the same name from any plot, so
* no name here is used for a measure in the transient plots.
setplot const
let level = @vpc[pulse][1]
let planned = 0
let measured = 0
let broken = 0
let reached = 0
let pc_level = 0
let index = 0
let peak_v = 0
let peak_pct = 0
let residual_v = 0
let residual_pct = 0
let held = 0
let marks = 0
foreach group inv inv_unclamped and2 and2_unclamped
  set peak_name = "{$group}_peak_pct"
  set residual_name = "{$group}_residual_v"
  set residual_pct_name = "{$group}_residual_pct"
  set held_name = "{$group}_held_ok"
  let $peak_name = 1e9
  let $residual_name = -1e9
  let $residual_pct_name = -1e9
  let $held_name = 1
end

foreach period $periods
  let planned = planned + 1
  let period = $period
  let cycle = 4*period
  let edge = period/20
  let rise_start = 5*period
  let rise_end = 6*period
  let hold_end = 7*period
  let fall_end = 8*period
  let wait_end = 9*period
  let stop = 9.05*period
  let never = 10*stop
  let step = period/200
  alter @vpc[pulse] = [ 0 $&level $&period $&period $&period $&period $&cycle ]
  alter @vfirst[pulse] = [ 0 $&level 0 $&period $&edge $&period $&never ]
  alter @vsecond[pulse] = [ 0 $&level $&cycle $&period $&edge $&period $&never ]

  let reached = 0
  tran $&step $&stop 0 $&step
  set run = $curplot
  setplot const
  let reached = vecmax({$run}.time)

  * A failed analysis leaves no plot of its own, and one that stopped early a short one.
  if (reached le 0) | (reached lt 0.999*stop)
    let broken = broken + 1
  else
    setplot $run
    let pc_peak = -1e30
    meas tran pc_peak max v(pc) from=$&rise_end to=$&hold_end
    setplot const
    let pc_level = {$run}.pc_peak
    if pc_level lt 0.5*level
      let broken = broken + 1
    end

    let index = 1
    while index le $#cases
      set case = $cases[$&index]
      set group = $groups[$&index]
      set peak_name = "{$group}_peak_pct"
      set residual_name = "{$group}_residual_v"
      set residual_pct_name = "{$group}_residual_pct"
      set held_name = "{$group}_held_ok"
      foreach load 10f 50f
        set node = "{$case}_{$load}"

        * A measure that fails keeps its old value, so each starts from a mark.
        setplot $run
        let peak = -1e30
        let peak_end = -1e30
        let residual = -1e30
        let residual_start = -1e30
        let high_held = -1e30
        let low_held = -1e30

        * meas max can drop a sample that lies exactly on the edge of its
        * window, so the value at the edge is measured as well.
        meas tran peak max v({$node}_hi) from=$&rise_start to=$&rise_end
        meas tran peak_end find v({$node}_hi) at=$&rise_end
        meas tran residual max v({$node}_hi) from=$&fall_end to=$&wait_end
        meas tran residual_start find v({$node}_hi) at=$&fall_end
        meas tran high_held find v({$node}_hi) at=$&hold_end
        meas tran low_held find v({$node}_lo) at=$&hold_end
        if $?waveforms eq 1
          wrdata {$node}_{$period} v(pc) v({$node}_hi) v({$node}_lo)
        end

        * figures of this case, in the constant plot
        setplot const
        let marks = {$run}.peak + {$run}.peak_end + {$run}.residual + {$run}.residual_start + {$run}.high_held + {$run}.low_held
        * the larger of the window's maximum and its edge, (a + b + |a - b|)/2
        let peak_v = ({$run}.peak + {$run}.peak_end + abs({$run}.peak - {$run}.peak_end))/2
        let residual_v = ({$run}.residual + {$run}.residual_start + abs({$run}.residual - {$run}.residual_start))/2
        let peak_pct = 100*peak_v/pc_level
        let residual_pct = 100*residual_v/pc_level
        * held as the model says: the 1 above the lowest 1, the 0 within 10% of ground
        let held = ({$run}.high_held gt 0.9*pc_level) & ({$run}.low_held lt 0.1*pc_level)

        * worst so far, where a mark left anywhere takes the sum far below zero
        if marks lt -1e29
          let broken = broken + 1
        end
        if peak_pct lt $peak_name
          let $peak_name = peak_pct
        end
        if residual_v gt $residual_name
          let $residual_name = residual_v
        end
        if residual_pct gt $residual_pct_name
          let $residual_pct_name = residual_pct
        end
        if held eq 0
          let $held_name = 0
        end
        let measured = measured + 1
      end
      let index = index + 1
    end

    destroy $run
  end
end

* figures
* Nothing is printed unless every period ran to its end and every case was measured.
if (broken eq 0) & (planned gt 0) & (measured eq 2*$#cases*planned)
  print inv_peak_pct
  print inv_residual_v
  print inv_residual_pct
  print inv_held_ok
  print and2_peak_pct
  print and2_residual_v
  print and2_residual_pct
  print and2_held_ok
  print inv_unclamped_peak_pct
  print inv_unclamped_residual_v
  print and2_unclamped_peak_pct
  print and2_unclamped_residual_v
else
  echo "Error: pfal_trapezoid measured $&measured cases in $&planned periods, with $&broken failures"
end
.endc

.end
