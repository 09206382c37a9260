# threshold bench logs: how many times ngspice solved the hysteresis curve from zero, and what the log check must
# say (nothing for a run whose figures stand)

deck = '''
* threshold
.control
echo "point: hysteresis curve, differential 400 mV to 1000 mV and back on either branch"
dc VSTEP 0 1135 1
echo "point: brackets, 10 mV either side of 708.149 mV and 645.442 mV"
tran 2n 3.1u 0 2n
.endc
'''

[[log]]
name = "first_point_only"
solves = 1
says = []
log = '''
Circuit: * threshold

point: hysteresis curve, differential 400 mV to 1000 mV and back on either branch
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using KLU as Direct Linear Solver
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
No. of Data Rows : 1136
curve_ok = 1.000000e+00
point: brackets, 10 mV either side of 708.149 mV and 645.442 mV
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
No. of Data Rows : 1915
hyst_mv = 6.268400e+01
'''

[[log]]
name = "first_point_by_newton"
solves = 0
says = []
log = '''
Circuit: * threshold

point: hysteresis curve, differential 400 mV to 1000 mV and back on either branch
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1136
'''

[[log]]
name = "one_restart_at_each_branch_end"
solves = 3
says = []
log = '''
Circuit: * threshold

point: hysteresis curve, differential 400 mV to 1000 mV and back on either branch
Doing analysis at TEMP = -55.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
No. of Data Rows : 1136
'''

[[log]]
name = "one_restart_too_many"
solves = 4
says = ["from zero 4 times, at most 3 accepted"]
log = '''
Circuit: * threshold

point: hysteresis curve, differential 400 mV to 1000 mV and back on either branch
Doing analysis at TEMP = -55.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
No. of Data Rows : 1136
point: brackets, 10 mV either side of 642.154 mV and 587.994 mV
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
'''

[[log]]
name = "restart_on_the_transient_fallback"
solves = 2
says = ["fell back to a transient operating point", "at point 'hysteresis curve"]
log = '''
Circuit: * threshold

point: hysteresis curve, differential 400 mV to 1000 mV and back on either branch
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
No. of Data Rows : 1136
'''

[[log]]
name = "no_curve"
says = ["the log holds 0 hysteresis curves, one expected"]
log = '''
Circuit: * threshold

point: brackets, 10 mV either side of 708.149 mV and 645.442 mV
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
'''

[[log]]
name = "two_curves"
says = ["the log holds 2 hysteresis curves, one expected"]
log = '''
Circuit: * threshold

point: hysteresis curve, differential 400 mV to 1000 mV and back on either branch
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
point: hysteresis curve, differential 400 mV to 1000 mV and back on either branch
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
'''
