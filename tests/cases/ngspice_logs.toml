# ngspice logs, each with the deck that wrote it and what the run's check must say (nothing for a clean log)

[[log]]
name = "fallback_after_stepping"
deck = '''
* bias and input stage at sf_cold
.control
echo "point: INH 0.801 V, INL 0.85 V"
op
print i_vdd_ua
.endc
'''
log = '''
Note: No compatibility mode selected!

Circuit: * bias and input stage at sf_cold

point: INH 0.801 V, INL 0.85 V
Doing analysis at TEMP = -55.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
No. of Data Rows : 1
i_vdd_ua = 6.671417e+01
Note: Simulation executed from .control section
'''
says = ["gmin and source stepping both failed", "transient operating point", "at point 'INH 0.801 V, INL 0.85 V'"]

[[log]]
name = "fallback_alone"
deck = '''
* one operating point
.control
op
.endc
'''
log = '''
Circuit: * one operating point

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Note: Transient op started
Note: Transient op finished successfully
No. of Data Rows : 1
'''
says = ["fell back to a transient operating point", "at analysis 'op'"]

[[log]]
name = "stepping_failed"
deck = '''
* one operating point
.op
.end
'''
log = '''
Circuit: * one operating point

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
'''
says = ["gmin and source stepping both failed", "at analysis '.op'"]

[[log]]
name = "aborted_second_analysis"
deck = '''
* no solution
.control
op
print v(a)
dc R1 1k 2k 500
print v(a)
.endc
'''
log = '''
Circuit: * no solution

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver
v(a) = 1.000000e+00
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver
doAnalyses: DC:  Timestep too small;  r1 = 1000: trouble with node "a"


dc simulation(s) aborted
Warning from checkvalid: vector a is not available or has zero length.
'''
says = ["aborted the analysis", "Timestep too small", "at analysis 'dc R1 1k 2k 500'"]

[[log]]
name = "timestep_too_small"
deck = '''
* ddnwpsub convergence
.control
tran 10n 9u
print v(island)
.endc
'''
log = '''
Circuit: * ddnwpsub convergence

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Initial Transient Solution
No. of Data Rows : 208
doAnalyses: TRAN:  Timestep too small; time = 1.85271e-06, timestep = 1.25e-20: trouble with node "island"


tran simulation(s) aborted
'''
says = ["aborted the analysis", "Timestep too small", "at analysis 'tran 10n 9u'"]

[[log]]
name = "aborted_alone"
deck = '''
* one operating point
.control
op
.endc
'''
log = '''
Circuit: * one operating point

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
op simulation(s) aborted
'''
says = ["aborted the analysis (op simulation(s) aborted)", "at analysis 'op'"]

[[log]]
name = "second_point_of_a_loop"
deck = '''
* two points
.control
foreach vcm -2 7
alter vcm dc = $vcm
echo "point: bus common mode $vcm V"
op
end
.endc
'''
log = '''
Circuit: * two points

point: bus common mode -2 V
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
point: bus common mode 7 V
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
'''
says = ["transient operating point", "at point 'bus common mode 7 V'"]

[[log]]
name = "loop_without_markers"
deck = '''
* three points
.control
foreach vcm -2 2.5 7
alter vcm dc = $vcm
op
end
.endc
'''
log = '''
Circuit: * three points

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Note: Transient op started
Note: Transient op finished successfully
'''
says = ["transient operating point", "at analysis 3 of the run"]

[[log]]
name = "later_failures_counted"
deck = '''
* two points
.control
foreach vcm -2 7
alter vcm dc = $vcm
echo "point: bus common mode $vcm V"
op
end
.endc
'''
log = '''
Circuit: * two points

point: bus common mode -2 V
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Note: Transient op started
Note: Transient op finished successfully
point: bus common mode 7 V
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Note: Transient op started
Note: Transient op finished successfully
'''
says = ["at point 'bus common mode -2 V'", "1 more points or analyses failed after it"]

[[log]]
name = "sweep_through_gmin_stepping"
deck = '''
* bias and input stage at sf_cold, reached by a sweep
.control
echo "point: tap common mode from 1.5 V to 0.8255 V"
dc VCM 1.5 0.8255 -0.0355
print i_vdd_ua
.endc
'''
log = '''
Circuit: * bias and input stage at sf_cold, reached by a sweep

point: tap common mode from 1.5 V to 0.8255 V
Doing analysis at TEMP = -55.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed

No. of Data Rows : 20
i_vdd_ua = 5.807504e+01
Note: Simulation executed from .control section
'''
says = []

[[log]]
name = "source_stepping_after_failed_gmin"
deck = '''
* one operating point
.control
op
.endc
'''
log = '''
Circuit: * one operating point

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
No. of Data Rows : 1
'''
says = []
