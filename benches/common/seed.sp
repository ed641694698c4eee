* ==============================================================================
*  seed.sp    loop nodes seeded from the operating point at 0 C
* ==============================================================================

.control
* A sweep point converges by direct Newton over a wider span from a seed taken
* colder than itself. Each name of seed_names is a .param of the deck's
* nodesets, set to the expression at the same place in seed_readings.
if $#seed_names ne $#seed_readings
  echo "Error: seed_names holds $#seed_names names, seed_readings $#seed_readings expressions"
end
option temp=0
op
if (-i(vdd) ge 20e-9) and ($held_node ge 0.3)
  let position = 0
  foreach name $seed_names
    let position = position + 1
    let seed = $seed_readings[$&position]
    alterparam $name = $&seed
  end
end
reset
.endc
