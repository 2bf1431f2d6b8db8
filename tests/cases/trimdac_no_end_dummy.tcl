# trimdac with the dummy unit at the right end of its resistor row deleted, both segments
select cell dummy1_0
delete
select cell dummy1_1
delete
