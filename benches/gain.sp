Gain bench of dblin_vga, 11 points of the control window at both ends of the input common-mode range
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/spice/dblin_vga.spice
.option rshunt=1e12
.options keepopinfo
.param vdd=3.3 cload=0.5p

VDD vdd 0 {vdd}
VCTRL vctrl 0 1.38
VCM cm 0 2.1
VINP inp cm dc 0 ac 0.5
VINN inn cm dc 0 ac 0.5 180
XDUT vdd 0 inp inn outp outn vctrl dblin_vga
CLOADP outp 0 {cload}
CLOADN outn 0 {cload}

.control
set num_threads=1

* the window's 11 points and the input range's two ends
compose control values 1.38 1.465 1.55 1.635 1.72 1.805 1.89 1.975 2.06 2.145 2.23
compose levels values 2.1 2.4
let points = length(control)
let dx = control - mean(control)

* the signal path's saturated devices, one finger of each; ngspice gives V_DS and V_DSAT of either polarity as
* positive numbers for a device in its normal direction, so a reversed device reads a negative margin
set saturated = ( xmtma_0 xmtmb_0 xmqm1a_0 xmqm1b_0 xmqm2a_0 xmqm2b_0 )
set loads = ( xmlma_0 xmlmb_0 )
set cells = ( xcell1 xcell2 )

let gain = control * 0
let first = control * 0
let second = control * 0
let cpn = control * 0
let mode = control * 0
let supply = control * 0
let corner = control * 0
let margin = control * 0

* the worse of the two input levels, figure by figure
let worst_span = 1e9
let worst_error = 0
let worst_bw = 1e12
let worst_shift = 0
let worst_idd = 0
let worst_margin = 1e9
let worst_first = -1e9
let worst_second = -1e9
let worst_low = 1e9
let worst_high = 1e9
let worst_slope = 0

let level_index = 0
while level_index < length(levels)
  alter VCM dc = levels[level_index]
  let index = 0
  while index < points
    alter VCTRL dc = control[index]

    * one AC run a point, which keeps its operating point as the plot op1
    ac dec 20 1e6 1e9

    * gain of each cell and of the block at 1 MHz, and the -3 dB point of the block
    let block = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
    let cell1 = db((v(xdut.midp) - v(xdut.midn)) / (v(inp) - v(inn)))
    let cell2 = db((v(outp) - v(outn)) / (v(xdut.midp) - v(xdut.midn)))
    let at_block = block[0]
    let at_first = cell1[0]
    let at_second = cell2[0]
    let target = at_block - 3
    meas ac corner_hz when block=target fall=1

    * output common mode, supply current, V_cpn and the smallest saturation margin
    let common = (op1.v(outp) + op1.v(outn)) / 2
    let current = -op1.i(vdd)
    let generator = op1.v(xdut.vcn) - op1.v(xdut.vcp)
    let least = 1e9
    foreach cell $cells
      foreach device $saturated
        let room = @m.xdut.{$cell}.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.{$cell}.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
        if room < least
          let least = room
        end
      end
      foreach device $loads
        let room = @m.xdut.{$cell}.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdut.{$cell}.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
        if room < least
          let least = room
        end
      end
    end
    set values = ( "$&at_block" "$&at_first" "$&at_second" "$&corner_hz" "$&common" "$&current" "$&generator" "$&least" )
    let point_level = levels[level_index]
    let point_control = control[index]
    echo gain.point $&point_level $&point_control $values

    * keep them, and drop the plots
    setplot const
    let gain[index] = $values[1]
    let first[index] = $values[2]
    let second[index] = $values[3]
    let corner[index] = $values[4]
    let mode[index] = $values[5]
    let supply[index] = $values[6]
    let cpn[index] = $values[7]
    let margin[index] = $values[8]
    destroy all
    let index = index + 1
  end

  * figures of this level
  let level = gain
  let dy = level - mean(level)
  let slope = mean(dx * dy) / mean(dx * dx)
  let error = vecmax(abs(dy - slope * dx))
  let span = level[0] - level[points - 1]
  let cpn_db = 20 * log10(cpn)
  let dc = cpn_db - mean(cpn_db)
  let cpn_error = vecmax(abs(dc - mean(dx * dc) / mean(dx * dx) * dx))
  let d1 = first - mean(first)
  let first_added = vecmax(abs(d1 - mean(dx * d1) / mean(dx * dx) * dx)) - cpn_error
  let d2 = second - mean(second)
  let second_added = vecmax(abs(d2 - mean(dx * d2) / mean(dx * dx) * dx)) - cpn_error
  let at_level = levels[level_index]
  let level_bw = vecmin(corner)
  let level_shift = vecmax(mode) - vecmin(mode)
  let level_idd = vecmax(supply)
  let level_margin = vecmin(margin)
  echo "gain.level $&at_level span $&span deviation $&error cpn_deviation $&cpn_error first $&first_added second $&second_added bw $&level_bw shift $&level_shift idd $&level_idd margin $&level_margin"

  if span < worst_span
    let worst_span = span
    let worst_slope = slope
  end
  if error > worst_error
    let worst_error = error
  end
  if vecmin(corner) < worst_bw
    let worst_bw = vecmin(corner)
  end
  if vecmax(mode) - vecmin(mode) > worst_shift
    let worst_shift = vecmax(mode) - vecmin(mode)
  end
  if vecmax(supply) > worst_idd
    let worst_idd = vecmax(supply)
  end
  if vecmin(margin) < worst_margin
    let worst_margin = vecmin(margin)
  end
  if first_added > worst_first
    let worst_first = first_added
  end
  if second_added > worst_second
    let worst_second = second_added
  end
  if gain[0] < worst_low
    let worst_low = gain[0]
  end
  if gain[points - 1] < worst_high
    let worst_high = gain[points - 1]
  end
  let level_index = level_index + 1
end

let within = worst_error le 1.5
let bw_mhz = worst_bw / 1e6
let shift_mv = worst_shift * 1e3
let idd_ma = worst_idd * 1e3
let margin_mv = worst_margin * 1e3
echo "span_db = $&worst_span"
echo "error_db = $&worst_error"
echo "bw_mhz = $&bw_mhz"
echo "cm_shift_mv = $&shift_mv"
echo "idd_ma = $&idd_ma"
echo "error_within_1p5db = $&within"
echo "slope_db_per_v = $&worst_slope"
echo "gain_lo_db = $&worst_low"
echo "gain_hi_db = $&worst_high"
echo "margin_mv = $&margin_mv"
echo "cell1_added_db = $&worst_first"
echo "cell2_added_db = $&worst_second"
.endc
.end
