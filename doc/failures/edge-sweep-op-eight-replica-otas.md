# Edge sweep at ss with eight replica OTAs

With the replica at eight OTAs and the ladder tied to vcm after done, the calibration bench at slow_cold stopped in its edge sweep: at code 10 the held operating point converged, but the real circuit from its nodesets failed dynamic gmin, true gmin and source stepping and fell back to a transient, which the bench refuses (`signoff sim signoff/hubal.toml calibration`, hand run at commit 24021f3). A wider tie of the idle ladder to vcm alone did not change that. The same deck with 1e13 ohm shunts converged directly.

That replica was not kept (doc/failures, replica of eight OTAs at a 7.5 mV step). The real solve of every small-signal bench is still retried once with 1e13 ohm shunts when it falls back, as the held solve already was. At 0.6 V a shunt passes 60 fA, well under the picoamperes that the bias lines carry, and the solved point is still checked against the held one and the reference current. The retry is named in the deck's title, so its log shows where it was used.
