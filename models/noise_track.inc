* ----------------------------------------------------------------------
* noise_track.inc   no forced track point for the model
* ----------------------------------------------------------------------
