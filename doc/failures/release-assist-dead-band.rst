Release assist fired during the carrier
=======================================

The first build of the release assist sensed carrier events with a PMOS from RF (gate on VDD)
and a matched PMOS from VDD (gate on RF), so events began only above a threshold voltage of
carrier. The release testbench at slow gave 43 ns at 600 mV but 156 ns at 300 mV and 176 ns at
400 mV, and at 500 mV COMP stayed low through the carrier (VS 39 mV below VR while the carrier
was on).

Cause: below about 500 mV at slow the sensors did not conduct, so nothing armed the assist and
VS fell from the clamp level at the sink's slew. Near 500 mV the events were too weak to hold
the fire node low between them, while they still armed the assist, so the assist pulled VS
down during the carrier.

Fix: the sensors are biased like the replica. Each carries I_B at rest and one e-fold more for
every n·U_T of carrier, and a sink of 4·I_B takes their rest current so that only an event's
excess reaches the mirrors. Arming needs a larger excess than holding the fire node, so an
armed assist never fires between events. The release testbench then gave 46.0 ns at 220 mV and
46.5 ns at 600 mV at slow, and 20.9 and 24.9 ns at fast.
