// SPEF writer
#pragma once

#include "wire/description.hh"

#include <ostream>
#include <string>

namespace imtau::wire {

constexpr int spefSections = 10;   // π sections of each distributed segment

// Write the description as SPEF (IEEE 1481) for design, with resistance in ohms and capacitance in
// femtofarads. Pin capacitances are left to the Liberty (DESIGN_FLOW "PIN_CAP NONE"). A lumped
// segment is its resistance followed by its capacitance; a distributed one is cut into spefSections
// π sections.
void writeSpef(std::ostream& out, const Description& description, const std::string& design);

// A name as SPEF writes it: every character other than a letter, digit, '_' or a bus bit's
// brackets is escaped with a backslash.
std::string spefName(const std::string& name);

}  // namespace imtau::wire
