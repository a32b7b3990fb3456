set drawn [dict create units 6]
