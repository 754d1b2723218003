#include "modes.h"

#include <iostream>

int main(int argc, char** argv)
{
    return run_measure(std::vector<std::string>(argv + 1, argv + argc), std::cout, std::cerr);
}
