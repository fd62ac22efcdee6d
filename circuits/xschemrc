append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/lib
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
