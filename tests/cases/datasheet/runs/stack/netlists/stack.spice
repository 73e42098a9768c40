* stack, extracted
