* model parameters: block runs at six ambient levels
.param idc=4n

* supply, reference, load
vsupply vdd 0 dc {vdd}
iref ibias 0 10n
rref ibias 0 10g
cref ibias 0 1p
cload out 0 1p

* photocurrent in volts, 1 V per uA, with 1 uA of AC
vlight light 0 dc {idc * 1e6} ac 1
xpd pd 0 light photodiode ishot={idc}

* the front end's cells, wired as front_end_core, with series sources
* that read P0 and the leg, P1, P2 and the servo's trim current
xbias vdd ibias vbp bias_reference
xmirror vdd 0 pdm vgnm voutm vsh mid vbp leg leg input_mirror
vpd pdm pd dc 0
vvgn vgnm vgn dc 0
vvout voutm vout dc 0
xfollow vdd 0 vbp vsh mid level_follower
xfilter vdd 0 vgn vout current_filter
xservo vdd 0 vout vgn trimm vbp offset_servo
vtrim trimm vgn dc 0
xbuffer vdd 0 vout out out vbp output_buffer
xwires 0 pd vgn vout vsh wire_loads

* test currents into vgn and vout, and an AC short on vout that the
* light run uses, so that P2's current is read without vout's own swing
ivgn 0 vgn dc 0 ac 0
ivout 0 vout dc 0 ac 0
cshort vout 0 1e-18

.control
set levels = ( 4e-9 40e-9 100e-9 400e-9 4e-6 20e-6 )
let index = 0
foreach level $levels
  alterparam idc = $level
  reset

  * operating point
  op
  let to_filter = i(vvgn) / $level
  let to_output = i(vvout) / $level
  let i_n1 = i(vvgn) + i(vtrim)
  let v_n1 = v(vgn)
  let v_out = v(vout)
  set i_n1_op = "$&i_n1"
  set v_n1_op = "$&v_n1"
  echo "param level $&index $level"
  echo "param to_filter $&index $&to_filter"
  echo "param to_output $&index $&to_output"
  echo "param i_n1 $&index $&i_n1"
  echo "param v_n1 $&index $&v_n1"
  echo "check vout_vgn $&index $&v_out $&v_n1"

  * N1's slope from a 2% step of the light
  let level_up = $level * 1.02
  alterparam idc = $&level_up
  reset
  op
  let i_n1_up = i(vvgn) + i(vtrim)
  let n_ut = (v(vgn) - $v_n1_op) / ln(i_n1_up / $i_n1_op)
  echo "param n_ut $&index $&n_ut"

  * light to P2: the law's corner and the pd pole
  alter cshort c = 1
  ac dec 20 0.1 1g
  let transfer = mag(i(vvout)) / 1e-6
  let t_peak = vecmax(transfer)
  meas ac t_low find transfer at=0.1
  * where the law holds the share flat, its corner is printed as the sweep's start
  let law = transfer - sqrt(t_low * t_peak)
  let law_span = t_peak / t_low
  if law_span < 1.01
    echo "param f_law $&index 0.1"
  else
    meas ac f_law when law=0 cross=1
    echo "param f_law $&index $&f_law"
  end
  echo "param carrier_output $&index $&t_peak"

  * a pd pole beyond the sweep is printed as its end
  let pole = transfer / t_peak - 0.7071
  let pole_end = pole[length(pole) - 1]
  if pole_end > 0
    echo "param f_pd $&index 1e9"
  else
    meas ac f_pd when pole=0 fall=last
    echo "param f_pd $&index $&f_pd"
  end
  alter cshort c = 1e-18

  * the whole conversion at 10 kHz, for the record
  ac lin 1 10e3 10e3
  let conversion = mag(v(out)) / 1e-6
  echo "check conversion $&index $&conversion"

  * filter node: C from vgn's admittance at 10 kHz
  alter vlight acmag = 0
  alter ivgn acmag = 1e-9
  ac lin 1 10e3 10e3
  let c_filter = imag(1e-9 / v(vgn)) / (2 * pi * 10e3)
  echo "param c_filter $&index $&c_filter"
  alter ivgn acmag = 0

  * output node: rds and C at 10 kHz, buffer and servo transfers
  alter ivout acmag = 1e-9
  ac dec 20 1e-4 10meg
  let admittance = 1e-9 / v(vout)
  let buffer = mag(v(out) / v(vout))
  let servo = i(vtrim) / (v(vout) - v(vgn))
  let servo_mag = mag(servo)
  let servo_real = real(servo)
  let admittance_real = real(admittance)
  let admittance_imag = imag(admittance)
  meas ac r_inverse find admittance_real at=10e3
  meas ac c_imag find admittance_imag at=10e3
  let r_out = 1 / r_inverse
  let c_out = c_imag / (2 * pi * 10e3)
  meas ac g_buffer find buffer at=1e3
  let buffer_pole = buffer / g_buffer - 0.7071 * (real(frequency) gt 1e3)
  meas ac f_buffer when buffer_pole=0 fall=1
  meas ac g_servo find servo_real at=1e-4
  meas ac g_servo_mag find servo_mag at=1e-4
  let servo_pole = servo_mag / g_servo_mag - 0.7071
  meas ac f_servo when servo_pole=0 fall=1
  echo "param r_out $&index $&r_out"
  echo "param c_out $&index $&c_out"
  echo "param g_buffer $&index $&g_buffer"
  echo "param f_buffer $&index $&f_buffer"
  echo "param g_servo $&index $&g_servo"
  echo "param f_servo $&index $&f_servo"
  alter ivout acmag = 0
  alter vlight acmag = 1

  let index = index + 1
end
.endc
.end
