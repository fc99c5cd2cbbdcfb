npn13G2 unit density bench

* model corner and temperature
* The sweep writes corner.inc next to its own copy of this deck.
.include corner.inc

* collector supply and density target (1 V per mA)
Vtarget target 0 DC 1
Vcollector1 c1 0 DC 0.8
Vcollector2 c2 0 DC 0.8

* unit and unit with 10 % more emitter area
Xunit c1 b1 0 0 npn13G2 Nx=1
Xlarger c2 b2 0 0 npn13G2 Nx=1.1

* hold each collector current at the target
* The servo reaches the base through 1 H, so the loop is open at the AC
* frequencies and the drive current sees the bare base.
Bservo1 bias1 0 V = 0.9 + 1e9*(1e-3*v(target) + i(Vcollector1))
Bservo2 bias2 0 V = 0.9 + 1e9*(1e-3*v(target) + i(Vcollector2))
Lbias1 bias1 drive1 1
Lbias2 bias2 b2 1

* base current probe and AC drive
Vbase1 drive1 b1 DC 0
Idrive1 0 drive1 DC 0 AC 1

.control
set grid = ( 0.1 0.2 0.3 0.5 0.75 1.0 1.5 2.0 3.0 )
echo density_grid $grid

foreach current $grid
  destroy all
  alter Vtarget dc = $current

  * solve the bias point and keep its figures
  * Every analysis opens a new plot, so the op figures are kept as variables.
  op
  let ic_ma = -1000*Vcollector1#branch
  let ic_larger_ma = -1000*Vcollector2#branch
  let dvbe_mv = 1000*abs(v(b1) - v(b2))
  set ic = $&ic_ma
  set dvbe = $&dvbe_mv
  set settled = 0
  if abs(ic_ma/$current - 1) < 1e-4 & abs(ic_larger_ma/$current - 1) < 1e-4
    set settled = 1
  end

  * extrapolate fT from |h21| at 10 GHz
  * The collector sits on an ideal source, so it is AC-shorted. Above fbeta
  * |h21| falls at 20 dB/decade and fT = 10 GHz * |h21(10 GHz)|. The unity
  * crossing itself is not used because the Cbc feedthrough flattens |h21|
  * near fT and moves the crossing up.
  ac dec 10 5e9 40e9
  let h21 = abs(Vcollector1#branch/Vbase1#branch)
  let h21_spot = -1
  let h21_octave = -1
  meas ac h21_spot find h21 at=10e9
  meas ac h21_octave find h21 at=20e9
  let ft_ghz = 10*h21_spot
  let rolloff_db = 20*log10(abs(h21_spot/h21_octave))/log10(2)

  * report one row, or a failed marker that the sweep rejects
  * The extrapolation holds only while the slope is close to 20 dB/decade.
  if $settled > 0 & h21_spot > 0 & h21_octave > 0 & abs(rolloff_db - 20) < 1
    echo "density ic_ma=$ic ft_ghz=$&ft_ghz dvbe_mv=$dvbe rolloff_db_dec=$&rolloff_db"
  else
    echo "density ic_ma=$current failed"
  end
end

echo density_done
.endc

.end
