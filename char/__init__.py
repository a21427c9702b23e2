# ilkeep characteriser
