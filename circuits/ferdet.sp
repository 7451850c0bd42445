.subckt ferdet VDD VSS RF EN TRIM0 TRIM1 DATA CLK

xbias VDD VSS EN TRIM0 TRIM1 NB PB ferdet_bias
xdetector VDD VSS RF NB VS VR ferdet_detector
xrelease VDD VSS EN RF NB PB VS VR ferdet_release
xcomparator VDD VSS EN VS VR NB PB COMP ferdet_comparator
xhold VDD VSS COMP NB PB ENV ferdet_hold
xdemod VDD VSS EN ENV NB PB DATA CLK ferdet_demod

* estimated wire loads on the nets between blocks
* the supply grid of the macro, which also keeps the bench's 1 nH feed from ringing at tens of GHz
xwirevdd VDD VSS cparasitic c=200f
* bias lines run the length of the macro
xwirenb NB VSS cparasitic c=25f
xwirepb PB VSS cparasitic c=25f
* detector outputs are routed alike, so they carry equal loads
xwirevs VS VSS cparasitic c=4f
xwirevr VR VSS cparasitic c=4f
xwirecomp COMP VSS cparasitic c=4f
xwireenv ENV VSS cparasitic c=6f
xwirerf RF VSS cparasitic c=10f

.ends ferdet
