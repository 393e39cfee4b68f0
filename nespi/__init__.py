"""nespi: SKY130 layout library and wake-up front end."""
