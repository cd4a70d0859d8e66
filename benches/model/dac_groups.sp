guasar model: group capacitances and top-plate parasitic of both sides' arrays

* two instances, so each side draws its own mismatch; every bottom plate is held and the top plate driven
xdacp topp ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 pl1 pl2 pl3 pl4 pl5 pl6 pl7 pl8 0 dac_array
xdacn topn nh1 nh2 nh3 nh4 nh5 nh6 nh7 nh8 nl1 nl2 nl3 nl4 nl5 nl6 nl7 nl8 0 dac_array
vtopp topp 0 dc 0 ac 1
vtopn topn 0 dc 0 ac 1

vph1 ph1 0 0
vph2 ph2 0 0
vph3 ph3 0 0
vph4 ph4 0 0
vph5 ph5 0 0
vph6 ph6 0 0
vph7 ph7 0 0
vph8 ph8 0 0
vpl1 pl1 0 0
vpl2 pl2 0 0
vpl3 pl3 0 0
vpl4 pl4 0 0
vpl5 pl5 0 0
vpl6 pl6 0 0
vpl7 pl7 0 0
vpl8 pl8 0 0
vnh1 nh1 0 0
vnh2 nh2 0 0
vnh3 nh3 0 0
vnh4 nh4 0 0
vnh5 nh5 0 0
vnh6 nh6 0 0
vnh7 nh7 0 0
vnh8 nh8 0 0
vnl1 nl1 0 0
vnl2 nl2 0 0
vnl3 nl3 0 0
vnl4 nl4 0 0
vnl5 nl5 0 0
vnl6 nl6 0 0
vnl7 nl7 0 0
vnl8 nl8 0 0

.control
set num_threads=1
ac lin 1 1meg 1meg
let scale = 2 * pi * 1e6

* The top plate's charge reaches each bottom plate's source as that group's capacitance,
* and what is left over goes to avss.
foreach side p n
  let sum = 0
  foreach group h1 h2 h3 h4 h5 h6 h7 h8 l1 l2 l3 l4 l5 l6 l7 l8
    let cap = abs(imag(i(v$side$group))) / scale
    let sum = sum + cap
    echo "cap$side$group = $&cap"
  end
  let total = abs(imag(i(vtop$side))) / scale
  let parasitic = total - sum
  echo "array$side = $&parasitic"
end
.endc
.end
