stab: loop gain of the follower and of the limiter's regulating loop

* ---- follower loop ------------------------------------------------------------
* ---- end follower loop --------------------------------------------------------

* ---- limiter loop -------------------------------------------------------------
* ---- end limiter loop ---------------------------------------------------------

.control
set num_threads=1
* ---- follower analysis ----
* ---- end follower analysis ----
* ---- limiter analysis ----
* ---- end limiter analysis ----
.endc
.end
