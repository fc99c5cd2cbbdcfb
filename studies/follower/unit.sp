One npn13G2 follower unit, input resistance against its load

.lib cornerHBT.lib hbt_typ
.temp 27

* unit at 0.25 mA, base at AC drive
Vcollector c 0 DC 3.45
Vbase b 0 DC 2.6 AC 1
Xunit c b e 0 npn13G2 Nx=1
Isink e 0 DC 0.25m

* load: capacitance, and resistance to a level near the emitter's
Cload e 0 10f
Rload e level 1e9
Vlevel level 0 DC 1.7

.control
* Sweep the load capacitance with no resistance
foreach capacitance 0 2f 5f 10f 20f
  alter Cload = $capacitance
  ac dec 40 100meg 300g
  let rin = real(v(b)/(-i(Vbase)))
  let least = vecmin(rin)
  echo capacitance $capacitance least_ohm $&least
  destroy all
end

* Sweep the resistance across 10 fF
alter Cload = 10f
foreach resistance 10k 1k 300 100 30
  alter Rload = $resistance
  ac dec 40 100meg 300g
  let rin = real(v(b)/(-i(Vbase)))
  let least = vecmin(rin)
  echo resistance $resistance least_ohm $&least
  destroy all
end
.endc
.end
