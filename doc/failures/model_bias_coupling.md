# The model's integrator capacitance read 84 pF

Once the aggregator took nbias for its driver floor, the model bench
(model/aggregator.sp at tt_27C_1v80) joined the five aggregators to one
bias block. The integrator capacitance then read 84 pF instead of about
1.6 pF, and the model's Vout still moved by 5.8 mV at the end of its run.

Cause: the bench measures the outa capacitance of one aggregator with a
1 A ac current and the outb capacitance of another in the same ac run. The
floor's gate-drain capacitance carried the first aggregator's mirror swing
onto the shared nbias, and the floor of the second aggregator turned it into
current on outb.

Fix: each aggregator of the bench has its own bias block. The bench reads
1.59 pF again, and model_agreement is 0.015 mV at tt_27C_1v80.
