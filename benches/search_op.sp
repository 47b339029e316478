* aqc24 operating points of the trim search, at every code, at the corner and at 27 C and 2.5 V
.include ../spice/aqc24.spice
.include fixture.sp

.control
set num_threads=1

* corner first: once the temperature is set to 27 C the corner's own is gone
let pass = 0
while pass < 2
  if pass = 1
    option temp=27
    alter vsupply dc = 2.5
  end
  let supply = @vsupply[dc]
  let code = 0
  while code < 8
    let level0 = supply*(code - 2*floor(code/2))
    let level1 = supply*(floor(code/2) - 2*floor(code/4))
    let level2 = supply*floor(code/4)
    alter vtrim0 dc = $&level0
    alter vtrim1 dc = $&level1
    alter vtrim2 dc = $&level2
    op
    let code = code + 1
  end
  let pass = pass + 1
end

* an analog figure beside the count, so that the draws show
let isupply_ma = -1000*i(vsupply)
echo "supply current at the last operating point: $&isupply_ma mA"
.endc
.end
