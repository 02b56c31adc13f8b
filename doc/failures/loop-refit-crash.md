# Loop bench refit and a silent thread failure

In the clean-clone CI run the loop bench finished both transistor lock runs at tt and then printed nothing. Its model refit, which runs in a thread beside the lock runs, had passed the line runs to the fit as they were returned before the line runner began to return a pair (the run and its code-0 drift), and the AttributeError ended that thread without a result. The bench then failed on the missing result with an unrelated TypeError.
The refit now takes the run from each pair, and a job that fails in the bench's own code stops the bench with the job named. A standalone refit at tt on the same netlist then gave the model agreement that the README records.
