"""Phase-domain model of alktankclock."""
