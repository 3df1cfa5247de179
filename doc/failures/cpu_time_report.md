# CPU time of the whole bench never reported

`tb/whole.py` printed "took an unknown s of CPU" for every simulation. It looked for ngspice's
"total analysis time" line after a `rusage totaltime` command, and in batch mode that line never reached
the log.

Fix: the bench takes the CPU time of each ngspice process from the operating system (`resource`
children usage) and prints it in seconds.
